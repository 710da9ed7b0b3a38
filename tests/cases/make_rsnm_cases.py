# ==============================================================================
# make_rsnm_cases.py  Writes the butterfly test inputs
# ==============================================================================
"""Piecewise-linear inverter pairs in the bench's wrdata layout.

Each inverter holds the rail below its first corner, falls with gain 4 and
holds 0 above its second corner. Run from this folder to rewrite the cases.
"""

from pathlib import Path

RAIL = 1.32
GAIN = 4.0
POINTS = 265
HERE = Path(__file__).resolve().parent


def inverter(vin, centre):
    first = centre - RAIL / (2 * GAIN)
    return min(RAIL, max(0.0, RAIL - GAIN * (vin - first)))


def sweep_lines(forced, q_centre, qb_centre):
    lines = [" v-sweep           v(xcell.q)        v(xcell.qb)      "]
    for step in range(POINTS):
        sweep = RAIL * step / (POINTS - 1)
        if forced == "q":
            q, qb = sweep, inverter(sweep, qb_centre)
        else:
            q, qb = inverter(sweep, q_centre), sweep
        lines.append(f" {sweep:.10e}  {q:.10e}  {qb:.10e} ")
    return lines


def write_case(name, q_centre, qb_centre, edit=None):
    """q_centre is the switching point of the inverter driving q, qb_centre of the one driving qb."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    files = {"rsnm_forced_q.dat": sweep_lines("q", q_centre, qb_centre),
             "rsnm_forced_qb.dat": sweep_lines("qb", q_centre, qb_centre)}
    if edit:
        edit(files)
    for file_name, lines in files.items():
        if lines is not None:
            (folder / file_name).write_text("\n".join(lines) + "\n")


def truncate(files):
    files["rsnm_forced_qb.dat"] = files["rsnm_forced_qb.dat"][:180]


def cut_line(files):
    lines = files["rsnm_forced_q.dat"]
    lines[-1] = lines[-1][:30]


def garble(files):
    lines = files["rsnm_forced_q.dat"]
    lines[100] = lines[100].replace("e-01", "e-0l", 1)


def drop_file(files):
    files["rsnm_forced_qb.dat"] = None


if __name__ == "__main__":
    write_case("rsnm_symmetric", 0.66, 0.66)
    write_case("rsnm_low_q_trip", 0.50, 0.66)
    write_case("rsnm_low_qb_trip", 0.66, 0.50)
    write_case("rsnm_truncated", 0.66, 0.66, truncate)
    write_case("rsnm_cut_line", 0.66, 0.66, cut_line)
    write_case("rsnm_garbled", 0.66, 0.66, garble)
    write_case("rsnm_missing", 0.66, 0.66, drop_file)
