#!/usr/bin/env python3
"""Minimum write swing at two supplies"""

import math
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

# figures of the search deck, in mV
SWINGS = ["vmin_mv", "vmin_mirror_mv"]
SEARCH = SWINGS + ["wlwr_fall_diff_mv", "wlwr_fall_diff_mirror_mv", "vg_mv", "vg_mirror_mv"]

# the search deck starts its first edge at 0.5 ns and runs 4 ns past WWL
FIRST_EDGE_NS = 0.5
AFTER_WWL_NS = 4.0

# top of the specified supply range, where the gates are fastest
HIGH_SUPPLY = 1.95
SUPPLY_TOLERANCE = 1e-3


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
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{name} = {found[0]} is not finite")
    return values


def check_supply(printed, wanted, deck):
    if abs(printed - wanted) > SUPPLY_TOLERANCE:
        raise MeasurementError(f"{deck} ran at {printed} V, not at {wanted} V")


def check_swings(figures, supply):
    for name in SWINGS:
        if not 0 < figures[name] < supply * 1000:
            raise MeasurementError(f"{name} = {figures[name]} is not a line level at {supply} V")


def high_name(name):
    """The name of a figure taken at HIGH_SUPPLY: vmin_mirror_mv becomes vmin_high_mirror_mv."""
    if name.endswith("_mirror_mv"):
        return name[:-len("_mirror_mv")] + "_high_mirror_mv"
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_high_{unit}"


def supply_difference(corner, high):
    """Largest magnitude of the high-supply figure less the corner's, over both directions."""
    return max(abs(high[name] - corner[name]) for name in SWINGS)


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


def search(directory, header, netlist, supply, extra, suffix):
    """Timing and search decks at one supply; returns the timing and the search figures."""
    # time the control's pulses at this supply
    output = simulate(directory, "minswing_timing" + suffix,
                      compose("minswing timing", header, netlist, TIMING_DECK, extra))
    timing = read_figures(output, TIMES + EDGES + ["supply_v"])
    check_supply(timing["supply_v"], supply, "the timing deck")
    timing["wlwr_width_ns"] = timing["close_ns"] - timing["open_ns"]
    timing["wlwr_to_wwl_ns"] = timing["wwl_ns"] - timing["close_ns"]

    # search the lowest swing under that timing
    output = simulate(directory, "minswing_search" + suffix,
                      compose("minswing search", header, netlist, SEARCH_DECK,
                              [*extra, *pulse_parameters(timing)]))
    swings = read_figures(output, SEARCH + ["supply_v"])
    check_supply(swings["supply_v"], supply, "the search deck")
    check_swings(swings, supply)
    return timing, swings


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_supply = float(os.environ["SIGNOFF_VDD"])

        # search at the corner's supply from signoff's header, then again at the top
        # of the range, where a later .param vdd overrides the header's
        results = []
        for supply, extra, suffix in [(corner_supply, [], ""),
                                      (HIGH_SUPPLY, [f".param vdd={HIGH_SUPPLY}"], "_high")]:
            timing, swings = search(directory, header, netlist, supply, extra, suffix)
            for name, value in timing.items():
                label = high_name(name) if suffix else name
                print(f"{label} = {value:.4f}", flush=True)
            results.append(swings)
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"minswing: {error}", file=sys.stderr)
        return 1

    # print both supplies and the worst shift between them
    corner, high = results
    for name in SEARCH:
        print(f"{name} = {corner[name]:.2f}")
    for name in SEARCH:
        print(f"{high_name(name)} = {high[name]:.2f}")
    print(f"vmin_supply_diff_mv = {supply_difference(corner, high):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
