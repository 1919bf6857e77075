#!/usr/bin/env python3
"""Pin stimulus for the whole-macro benches."""

import argparse
import sys

PERIOD_NS = 25.0
FIRST_EDGE_NS = 5.0
# inputs change with the falling clock, so their edges share its time points
SETUP_NS = 12.5
EDGE_NS = 0.1
SOURCE_OHMS = 100
WORDS = 16
BITS = 16


def checkerboard(row, column, inverse):
    return ((row + column) % 2) ^ inverse


def write_pass(inverse, full=0, assist=1):
    return [dict(ce=1, we=1, address=row, full=full, assist=assist,
                 data=[checkerboard(row, column, inverse) for column in range(BITS)])
            for row in range(WORDS)]


def read_order(inverse):
    return [(row + inverse) % WORDS for row in range(WORDS)]


# Q holds until the next read, so the inverse pass starts at row 1: read in
# order from row 0, its first word would equal the last checkerboard word.
def read_pass(inverse, assist=1):
    return [dict(ce=1, we=0, address=row, full=0, assist=assist, data=None)
            for row in read_order(inverse)]


# The run starts from the operating point, where the cells and the control's
# wake counter hold whatever the solver found. A preset pass writes the inverse
# checkerboard at full swing, so that every checked write flips its cell, and
# one spare read follows, because the wake window forces full swing until the
# 17th rising edge with CE high at the latest.
PRESET_CYCLES = WORDS + 1


def preset_pass():
    return write_pass(1, full=1) + [dict(ce=1, we=0, address=0, full=0, assist=1, data=None)]


def macro_sequence():
    return preset_pass() + write_pass(0) + read_pass(0) + write_pass(1) + read_pass(1)


# two writes and two reads, for the tolerance check of the whole macro
def short_sequence():
    return write_pass(0)[:2] + read_pass(0)[:2]


# Each write goes to the next row with the other checkerboard phase, so that it
# flips its cells and every column's data, and every read returns a word unlike
# the last one. The first write repeats the data of the last preset write, but
# the preset's full-swing return has left its lines at VSS, so it still charges
# one line in every column.
ALTERNATING_PAIRS = 3


def alternating_pass(full=0):
    cycles = []
    for row in range(ALTERNATING_PAIRS):
        data = [checkerboard(row, column, 0) for column in range(BITS)]
        cycles.append(dict(ce=1, we=1, address=row, full=full, assist=1, data=data))
        cycles.append(dict(ce=1, we=0, address=row, full=full, assist=1, data=None))
    return cycles


# writes and reads alternating after the wake window, at the code or at full swing
def calibrated_sequence():
    return preset_pass() + alternating_pass()


def calibrated_full_sequence():
    return preset_pass() + alternating_pass(full=1)


def read_words(cycles):
    """{cycle: word} that each read must return, with bit b of the word from D[b]."""
    stored = {}
    words = {}
    for index, cycle in enumerate(cycles):
        if cycle["we"]:
            stored[cycle["address"]] = sum(bit << column for column, bit in enumerate(cycle["data"]))
        elif cycle["address"] in stored:
            words[index] = stored[cycle["address"]]
    return words


SEQUENCES = {"macro": macro_sequence, "short": short_sequence,
             "calibrated": calibrated_sequence, "calibrated_full": calibrated_full_sequence}


def pin_levels(cycles):
    levels = {name: [] for name in ["CE", "WE", "FULL", "ASSIST"]}
    levels.update({f"A{bit}": [] for bit in range(4)})
    levels.update({f"D{bit}": [] for bit in range(BITS)})
    previous_data = [0] * BITS
    for cycle in cycles:
        levels["CE"].append(cycle["ce"])
        levels["WE"].append(cycle["we"])
        levels["FULL"].append(cycle["full"])
        levels["ASSIST"].append(cycle["assist"])
        for bit in range(4):
            levels[f"A{bit}"].append((cycle["address"] >> bit) & 1)
        # hold D through reads, so that no input toggles without need
        data = cycle["data"] if cycle["data"] is not None else previous_data
        for bit in range(BITS):
            levels[f"D{bit}"].append(data[bit])
        previous_data = data
    return levels


def pwl(values):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = FIRST_EDGE_NS + index * PERIOD_NS - SETUP_NS
            points.append((start, values[index - 1]))
            points.append((start + EDGE_NS, values[index]))
    text = " ".join(f"{time:g}n {{{level}*vdd}}" for time, level in points)
    return f"pwl({text})"


def deck_lines(name, cycles):
    lines = [f"* {name} stimulus, {len(cycles)} cycles; written by scripts/stimulus.py, do not edit",
             f".param stimulus_cycles={len(cycles)}",
             f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
             f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
             f"rclk clk_source CLK {SOURCE_OHMS}"]
    for pin, values in pin_levels(cycles).items():
        lines.append(f"v{pin.lower()} {pin.lower()}_source 0 {pwl(values)}")
        lines.append(f"r{pin.lower()} {pin.lower()}_source {pin} {SOURCE_OHMS}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(SEQUENCES))
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    cycles = SEQUENCES[arguments.sequence]()
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(deck_lines(arguments.sequence, cycles)) + "\n")
    print(f"stimulus: {arguments.sequence}, {len(cycles)} cycles, {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
