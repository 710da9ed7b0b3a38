# ==============================================================================
# make_rsnm_cases.py  Writes the butterfly test inputs
# ==============================================================================
"""Piecewise-linear inverter pairs in the wrdata layout of the rsnm and hsnm benches.

Each inverter holds the rail below its first corner, falls with gain 4 and
holds 0 above its second corner. The hold cases use half the read rail, so
their squares are half those of the read cases. Run from this folder to
rewrite the cases.
"""

from pathlib import Path

RAIL = 1.32
HOLD_RAIL = 0.66
GAIN = 4.0
POINTS = 265
HERE = Path(__file__).resolve().parent


def inverter(vin, centre, rail):
    first = centre - rail / (2 * GAIN)
    return min(rail, max(0.0, rail - GAIN * (vin - first)))


def sweep_lines(forced, q_centre, qb_centre, rail):
    lines = [" v-sweep           v(xcell.q)        v(xcell.qb)      "]
    for step in range(POINTS):
        sweep = rail * step / (POINTS - 1)
        if forced == "q":
            q, qb = sweep, inverter(sweep, qb_centre, rail)
        else:
            q, qb = inverter(sweep, q_centre, rail), sweep
        lines.append(f" {sweep:.10e}  {q:.10e}  {qb:.10e} ")
    return lines


def write_case(name, q_centre, qb_centre, edit=None, rail=RAIL, prefix="rsnm"):
    """q_centre is the switching point of the inverter driving q, qb_centre of the one driving qb."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    files = {"forced_q": sweep_lines("q", q_centre, qb_centre, rail),
             "forced_qb": sweep_lines("qb", q_centre, qb_centre, rail)}
    if edit:
        edit(files)
    for forced, lines in files.items():
        if lines is not None:
            (folder / f"{prefix}_{forced}.dat").write_text("\n".join(lines) + "\n")


def write_hold_case(name, q_centre, qb_centre, edit=None):
    write_case(name, q_centre, qb_centre, edit, HOLD_RAIL, "hsnm")


def truncate(files):
    files["forced_qb"] = files["forced_qb"][:180]


def cut_line(files):
    lines = files["forced_q"]
    lines[-1] = lines[-1][:30]


def garble(files):
    lines = files["forced_q"]
    lines[100] = lines[100].replace("e-01", "e-0l", 1)


def drop_file(files):
    files["forced_qb"] = None


if __name__ == "__main__":
    write_case("rsnm_symmetric", 0.66, 0.66)
    write_case("rsnm_low_q_trip", 0.50, 0.66)
    write_case("rsnm_low_qb_trip", 0.66, 0.50)
    write_case("rsnm_truncated", 0.66, 0.66, truncate)
    write_case("rsnm_cut_line", 0.66, 0.66, cut_line)
    write_case("rsnm_garbled", 0.66, 0.66, garble)
    write_case("rsnm_missing", 0.66, 0.66, drop_file)

    write_hold_case("hsnm_symmetric", 0.33, 0.33)
    write_hold_case("hsnm_low_qb_trip", 0.33, 0.25)
    write_hold_case("hsnm_truncated", 0.33, 0.33, truncate)
    write_hold_case("hsnm_garbled", 0.33, 0.33, garble)
    write_hold_case("hsnm_missing", 0.33, 0.33, drop_file)
