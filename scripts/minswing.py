#!/usr/bin/env python3
"""Minimum write swing under the control's own pulse timing."""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TIMING_DECK = os.path.join(ROOT, "benches", "minswing_timing.sp")
SEARCH_DECK = os.path.join(ROOT, "benches", "minswing.sp")

# pulse times that the timing deck prints, from the clock edge, in ns
TIMES = ["drven_ns", "biasen_ns", "open_ns", "close_ns", "wwl_ns"]
EDGES = ["edge_drven_ns", "edge_biasen_ns", "edge_open_ns", "edge_close_ns", "edge_wwl_ns"]

# the search deck starts its first edge at 0.5 ns and runs 4 ns past WWL
FIRST_EDGE_NS = 0.5
AFTER_WWL_NS = 4.0


class MeasurementError(Exception):
    pass


def read_figures(text, names):
    """Values printed as 'name = number' for each of names; each must appear once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasurementError(f"{name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} = {found[0]} is not a number")
    return values


def pulse_parameters(timing):
    """.param lines of the search deck from the timing deck's figures, in seconds,
    shifted so that the first edge starts at FIRST_EDGE_NS."""
    for name in TIMES + EDGES:
        if name not in timing:
            raise MeasurementError(f"no {name} from the timing deck")
    for name in EDGES:
        if not 0.01 < timing[name] < 2:
            raise MeasurementError(f"{name} = {timing[name]} ns is not a pulse edge")
    order = [timing[name] for name in ["drven_ns", "open_ns", "close_ns", "wwl_ns"]]
    if order != sorted(order) or len(set(order)) != len(order):
        raise MeasurementError("DRVEN, WL_WR rise, WL_WR fall and WWL are out of order: "
                               + ", ".join(f"{value:.3f}" for value in order))
    if timing["open_ns"] + timing["edge_open_ns"] / 1.6 >= timing["close_ns"] - timing["edge_close_ns"] / 1.6:
        raise MeasurementError("WL_WR is too short for its own edges")
    # start the first ramp FIRST_EDGE_NS into the deck; a ramp lasts 1.25 edges
    first = min(timing[name] - timing["edge_" + name] / 1.6 for name in TIMES)
    shift = FIRST_EDGE_NS - first
    names = {"drven_ns": "t_drven", "biasen_ns": "t_biasen", "open_ns": "t_open",
             "close_ns": "t_close", "wwl_ns": "t_wwl"}
    lines = []
    for name, parameter in names.items():
        lines.append(f".param {parameter}={(timing[name] + shift) * 1e-9:.6e}")
    for name in EDGES:
        lines.append(f".param e_{name[5:-3]}={timing[name] * 1e-9:.6e}")
    stop = timing["wwl_ns"] + shift + AFTER_WWL_NS
    lines.append(f".param t_stop={stop * 1e-9:.6e}")
    return lines


def compose(title, header, netlist, deck_path, extra=()):
    """A deck from signoff's header and netlist, the project's deck and extra lines,
    with the deck's project includes made absolute."""
    with open(deck_path) as handle:
        body = handle.read().split("\n", 1)[1]
    body = re.sub(r"^\.include\s+(spice|benches)/", lambda match: f".include {ROOT}/{match.group(1)}/",
                  body, flags=re.M)
    return "\n".join([title, f".include {header}", f".include {netlist}", *extra, body])


def simulate(directory, name, text):
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"minswing: simulating {path}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout, re.M):
        raise MeasurementError(f"ngspice failed on {name}.sp, see {directory}/{name}.log")
    return result.stdout


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]

        # time the control's pulses at this corner and sample
        output = simulate(directory, "minswing_timing",
                          compose("minswing timing", header, netlist, TIMING_DECK))
        timing = read_figures(output, TIMES + EDGES)
        for name in TIMES + EDGES:
            print(f"{name} = {timing[name]:.4f}")
        print(f"wlwr_width_ns = {timing['close_ns'] - timing['open_ns']:.4f}")
        print(f"wlwr_to_wwl_ns = {timing['wwl_ns'] - timing['close_ns']:.4f}")

        # search the lowest swing under that timing
        output = simulate(directory, "minswing_search",
                          compose("minswing search", header, netlist, SEARCH_DECK,
                                  pulse_parameters(timing)))
        swings = read_figures(output, ["vmin_mv", "vmin_mirror_mv"])
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"minswing: {error}", file=sys.stderr)
        return 1
    print(f"vmin_mv = {swings['vmin_mv']:.2f}")
    print(f"vmin_mirror_mv = {swings['vmin_mirror_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
