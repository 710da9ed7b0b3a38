# ==============================================================================
# test_offset_search.py  Sign and scale of the latch offset search
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = KIT / "libs.tech" / "combined"
CELL_LIBRARY = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# ---- deck assembly -----------------------------------------------------------
# Typical models with mismatch off, in the order that signoff writes them.
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

BLOCKS = ["kalsa_lshift", "kalsa_latch", "kalsa_rbuf"]


def kit_cell(name):
    text = CELL_LIBRARY.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    assert match, f"{name} not found in {CELL_LIBRARY}"
    return match.group(0)


def offset_deck(series_volts):
    """The offset bench at tt with a source in series with the latch BL gate."""
    body = (ROOT / "bench" / "offset.sp").read_text().splitlines()[1:]
    gated = [re.sub(r"^(Xlatch\s+)bl(\s)", r"\1bl_gate\2", line) for line in body]
    assert sum(a != b for a, b in zip(body, gated)) == 1, "latch instance not found in the bench"

    lines = ["* offset search test at tt, mismatch off"]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {MODELS / name}" for name in MODEL_FILES]
    lines += [".temp 27", ".param vdd=1.4", ".param vdds=1.8"]
    lines.append(kit_cell("sky130_fd_sc_hd__buf_2"))
    lines += [(ROOT / "spice" / f"{block}.spice").read_text() for block in BLOCKS]
    lines.append(f"Vseries bl_gate bl dc {series_volts}")
    lines += gated
    return "\n".join(lines) + "\n"


def run_offset(tmp_path, series_volts):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "run.sp").write_text(offset_deck(series_volts))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def offset_mv(log):
    found = re.findall(r"^offset_mv = (\S+)", log, re.M)
    assert len(found) == 1, "offset_mv missing from the log"
    return float(found[0])


# ---- tests -------------------------------------------------------------------
# A missing kit or ngspice fails these tests rather than skipping them.

@pytest.mark.parametrize("series_mv", [20.0, -20.0])
def test_search_returns_series_offset(tmp_path, series_mv):
    measured = offset_mv(run_offset(tmp_path, series_mv / 1000))
    assert measured == pytest.approx(series_mv, abs=3.0)


def test_search_outside_span_prints_nothing(tmp_path):
    log = run_offset(tmp_path, 0.3)
    assert "offset_mv =" not in log
    assert "search_ends_undecided" in log and "failed" in log
