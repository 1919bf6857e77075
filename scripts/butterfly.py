#!/usr/bin/env python3
"""Butterfly static noise margin of a bit cell with its loop opened."""

import math
import os
import re
import subprocess
import sys

STEP_MV = 2.0


class MeasurementError(Exception):
    pass


def open_loop(netlist_text, cell="bitcell8t", storage=("Q", "QB")):
    """Return the cell's subcircuit as CELL_open, with each gate on a storage node
    moved to a new port NODE_IN."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
            break
    if start is None:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    end = None
    for index in range(start + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            end = index
            break
    if end is None:
        raise MeasurementError(f"subcircuit {cell} has no .ends")
    header = lines[start].split()
    ports = header[2:]
    body = []
    moved = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0] in "xXmM" and len(words) > 4 and words[2] in storage:
            words[2] = words[2] + "_IN"
            moved += 1
            line = " ".join(words)
        body.append(line)
    if moved < 4:
        raise MeasurementError(f"found {moved} gates on {storage}, expected at least 4")
    new_ports = ports + [node + "_IN" for node in storage] + list(storage)
    return "\n".join([f".subckt {cell}_open " + " ".join(new_ports)] + body + [f".ends {cell}_open"])


def lobes(sweep, left_out, right_out):
    """Sides of the largest squares in the two lobes, in the units of the input.

    sweep: input levels of both inverters. left_out: Q when QB_IN = sweep.
    right_out: QB when Q_IN = sweep. Returns (q_low_lobe, q_high_lobe).
    """
    if not (len(sweep) == len(left_out) == len(right_out)) or len(sweep) < 10:
        raise MeasurementError("the transfer curves are missing or of unequal length")
    for value in list(sweep) + list(left_out) + list(right_out):
        if not math.isfinite(value):
            raise MeasurementError("the transfer curves hold a value that is not a number")
    root = math.sqrt(2.0)
    # curve R: (x = Q, y = QB) = (s, right(s)); curve L: (x, y) = (left(s), s)
    curve_r = sorted(((s - r) / root, (s + r) / root) for s, r in zip(sweep, right_out))
    curve_l = sorted(((l - s) / root, (l + s) / root) for s, l in zip(sweep, left_out))

    def interpolate(curve, u):
        if u < curve[0][0] or u > curve[-1][0]:
            return None
        low, high = 0, len(curve) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if curve[middle][0] <= u:
                low = middle
            else:
                high = middle
        (u0, w0), (u1, w1) = curve[low], curve[high]
        if u1 == u0:
            return w0
        return w0 + (w1 - w0) * (u - u0) / (u1 - u0)

    low_u = max(curve_r[0][0], curve_l[0][0])
    high_u = min(curve_r[-1][0], curve_l[-1][0])
    points = 4000
    gaps = []
    for index in range(points + 1):
        u = low_u + (high_u - low_u) * index / points
        w_r = interpolate(curve_r, u)
        w_l = interpolate(curve_l, u)
        if w_r is not None and w_l is not None:
            gaps.append((w_r - w_l) / root)
    if len(gaps) < 10:
        raise MeasurementError("the transfer curves do not overlap")

    # A lobe is a run of one sign closed by a crossing at both ends; the curves meet
    # at the two stable points, so a run that ends open is no lobe (monostable cell).
    scale = max(abs(gap) for gap in gaps)
    touch = 1e-3 * scale

    def sign(gap):
        return 0 if abs(gap) <= touch else (1 if gap > 0 else -1)

    q_low, q_high = 0.0, 0.0
    start = 0
    while start < len(gaps):
        run_sign = sign(gaps[start])
        end = start
        while end + 1 < len(gaps) and sign(gaps[end + 1]) == run_sign:
            end += 1
        closed = start > 0 and end < len(gaps) - 1
        if run_sign != 0 and closed:
            # curve R lies above curve L in the lobe of the state with Q low
            peak = max(abs(gap) for gap in gaps[start:end + 1])
            if run_sign > 0:
                q_low = max(q_low, peak)
            else:
                q_high = max(q_high, peak)
        start = end + 1
    return q_low, q_high


def read_curves(path, columns):
    if not os.path.exists(path):
        raise MeasurementError(f"no sweep data at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number")
            if len(values) != columns:
                raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    if len(rows) < 10:
        raise MeasurementError(f"{path}: only {len(rows)} points")
    return rows


def deck(header, open_cell, vdd):
    return f"""hold SNM of bitcell8t with its loop opened
.include {header}
{open_cell}
vdd vdd 0 {{vdd}}
vsweep sweep 0 0
* polarity with VSSL raised, as in writing 1
vlpos vssl_a 0 {{vbias}}
vrneg vssr_a 0 {{-vbias}}
xa 0 0 vdd vdd vdd vssl_a vssr_a 0 vdd 0 sweep sweep qa qba bitcell8t_open
* mirrored polarity, as in writing 0
vlneg vssl_b 0 {{-vbias}}
vrpos vssr_b 0 {{vbias}}
xb 0 0 vdd vdd vdd vssl_b vssr_b 0 vdd 0 sweep sweep qb qbb bitcell8t_open
.control
set num_threads=1
set wr_singlescale
dc vsweep -0.2 {vdd + 0.05} {STEP_MV / 1000}
wrdata curves.txt v(sweep) v(qa) v(qba) v(qb) v(qbb)
.endc
.end
"""


def run(directory, header, netlist, vdd):
    with open(netlist) as handle:
        open_cell = open_loop(handle.read())
    path = os.path.join(directory, "hold_snm.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, open_cell, vdd))
    print(f"hold_snm: simulating {path}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", "hold_snm.sp"], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(directory, "hold_snm.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout, re.M):
        raise MeasurementError(f"ngspice failed, see {directory}/hold_snm.log")
    rows = read_curves(os.path.join(directory, "curves.txt"), 6)
    sweep = [row[1] for row in rows]
    polarity_a = lobes(sweep, [row[2] for row in rows], [row[3] for row in rows])
    polarity_b = lobes(sweep, [row[4] for row in rows], [row[5] for row in rows])
    # VSSL raised weakens the pull-down that holds Q low, VSSR raised the one that holds QB low
    return polarity_a[0], polarity_b[1], polarity_a[1], polarity_b[0]


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        critical, mirror, other, mirror_other = run(directory, header, netlist, vdd)
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"hold_snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {critical * 1000:.2f}")
    print(f"snm_mirror_mv = {mirror * 1000:.2f}")
    print(f"snm_other_lobe_mv = {other * 1000:.2f}")
    print(f"snm_mirror_other_lobe_mv = {mirror_other * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
