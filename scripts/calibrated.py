#!/usr/bin/env python3
"""Calibrated code, write energy and supply power"""

import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from minswing import MeasurementError, compose, read_figures  # noqa: E402
import stimulus  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
WRITE_DECK = os.path.join(ROOT, "benches", "calibrated_write.sp")
MACRO_DECK = os.path.join(ROOT, "benches", "calibrated_macro.sp")
STIMULUS = {False: os.path.join(ROOT, "build", "stimulus", "calibrated.sp"),
            True: os.path.join(ROOT, "build", "stimulus", "calibrated_full.sp")}

# codes 0 to 7 set VSW = (CODE + 2) x 50 mV, and the calibration selects full
# swing after code 7; 8 stands for full swing, and as the lowest code for none
HIGHEST_CODE = 7
FULL_SWING = 8

# energy and power are judged at the typical corner alone
TYPICAL = "tt"

# a trial's last two writes serve 16 bits each on the shared supplies, and
# one bit each on the slice's
SHARED_BITS = 32
SLICE_BITS = 2

# supplies of the write path, as the deck names them, and the split's names
SUPPLIES = {"driver": "global", "array": "local", "bias": "rails", "control": "control",
            "reference": "reference"}
SHARED = {"driver", "control", "reference"}
CELL = ["cell_after_full_v", "cell_after_inverse_v", "cell_after_first_v"]
TRIAL = CELL + [f"energy_{name}_j" for name in SUPPLIES] + ["supply_v"]

# sources of the whole macro
SOURCES = ["vdd", "bias", "vref", "pins"]
MACRO = [f"energy_{name}_j" for name in SOURCES] + ["window_s", "line_peak_v", "line_bar_peak_v", "grbl_low_v",
                                                    "supply_v"]

# a trial's energy is tens of pJ, so a measure left at its -1 start is far outside
LARGEST_ENERGY_J = 1e-9
SUPPLY_TOLERANCE = 1e-3


def check_supply(printed, wanted, deck):
    if abs(printed - wanted) > SUPPLY_TOLERANCE:
        raise MeasurementError(f"{deck} ran at {printed} V, not at {wanted} V")


def bisect(passes):
    """Lowest code from 0 to HIGHEST_CODE for which passes(code) is true, or
    FULL_SWING when none is, and {code: result} of the codes tried."""
    # below code 0 nothing writes, and full swing always does
    failing, passing = -1, FULL_SWING
    results = {}
    while passing - failing > 1:
        code = (failing + passing) // 2
        results[code] = bool(passes(code))
        if results[code]:
            passing = code
        else:
            failing = code
    check_bracket(passing, results)
    return passing, results


def check_bracket(lowest, results):
    """The lowest code must have passed and the code below it failed, and every
    code tried must agree with one threshold."""
    if lowest < FULL_SWING and results.get(lowest) is not True:
        raise MeasurementError(f"code {lowest} was not shown to write")
    if lowest > 0 and results.get(lowest - 1) is not False:
        raise MeasurementError(f"code {lowest - 1} was not shown to fail")
    for code, passed in results.items():
        if passed != (code >= lowest):
            raise MeasurementError(f"code {code} {'writes' if passed else 'fails'}, against a lowest code of {lowest}")


def calibrated_code(lowest):
    """The code that the calibration latches: one step above the lowest, full swing after code 7."""
    return min(lowest + 1, FULL_SWING)


def pin_code(code):
    """The CODE pins for a code; full swing keeps code 7 on them and raises FULL."""
    return min(code, HIGHEST_CODE)


def cell_value(level, supply, name):
    """The bit that a cell holds, from Q less QB, which must lie near one rail."""
    if not supply / 2 < abs(level) < supply * 1.1:
        raise MeasurementError(f"{name} = {level} V is not a settled cell at {supply} V")
    return 1 if level > 0 else 0


def trial_passes(figures):
    """Whether both writes at the code flipped the cell. A full-swing write that
    left no 0 fails the trial as a whole, because the two writes after it are then
    not checked."""
    supply = figures["supply_v"]
    full, inverse, first = (cell_value(figures[name], supply, name) for name in CELL)
    if full != 0:
        raise MeasurementError("the cell holds 1 after the full-swing write of 0")
    return inverse == 1 and first == 0


def energy_split_fj(figures):
    """Energy per bit of a trial's last two writes by supply, in fJ: the shared
    supplies over SHARED_BITS and the slice's over SLICE_BITS."""
    split = {}
    for name, label in SUPPLIES.items():
        joules = figures[f"energy_{name}_j"]
        if not abs(joules) < LARGEST_ENERGY_J:
            raise MeasurementError(f"energy_{name}_j = {joules} is not the energy of two writes")
        split[label] = joules / (SHARED_BITS if name in SHARED else SLICE_BITS) * 1e15
    if split["global"] <= 0 or split["control"] <= 0:
        raise MeasurementError("the drivers or the control delivered no energy")
    return split


def write_ratio_pct(code_split, full_split):
    return sum(code_split.values()) / sum(full_split.values()) * 100


def power_split_mw(figures):
    """Mean power of each source group over the deck's window, in mW."""
    window = figures["window_s"]
    if not 0 < window < 1e-6:
        raise MeasurementError(f"window_s = {window} is not a window of a few cycles")
    split = {}
    for name in SOURCES:
        joules = figures[f"energy_{name}_j"]
        if not abs(joules) < LARGEST_ENERGY_J:
            raise MeasurementError(f"energy_{name}_j = {joules} is not the energy of a few cycles")
        split[name] = joules / window * 1e3
    if split["vdd"] <= 0:
        raise MeasurementError("VDD delivered no power")
    return split


def cycle_energies_pj(figures, cycles, total_j):
    """Mean VDD energy of a write cycle and of a read cycle after the preset, in
    pJ. The cycles must add up to the energy of the whole window."""
    energies = {"write": [], "read": []}
    for index in range(stimulus.PRESET_CYCLES, len(cycles)):
        joules = figures[f"energy_cycle_{index}_j"]
        if not 0 < joules < LARGEST_ENERGY_J:
            raise MeasurementError(f"energy_cycle_{index}_j = {joules} is not the energy of a cycle")
        energies["write" if cycles[index]["we"] else "read"].append(joules * 1e12)
    if not energies["write"] or not energies["read"]:
        raise MeasurementError("the stimulus does not alternate writes and reads after the preset")
    total = sum(energies["write"]) + sum(energies["read"])
    if abs(total - total_j * 1e12) > 0.01 * abs(total_j * 1e12):
        raise MeasurementError(f"the cycles add up to {total:.3f} pJ, not to the window's {total_j * 1e12:.3f} pJ")
    return {kind: sum(values) / len(values) for kind, values in energies.items()}


def check_line(figures, code):
    """Writes at a code must stay below half the supply on the global lines, and
    full-swing writes above it."""
    peak = max(figures["line_peak_v"], figures["line_bar_peak_v"])
    half = figures["supply_v"] / 2
    if code < FULL_SWING and not 0 < peak < half:
        raise MeasurementError(f"the global lines reach {peak} V in writes at code {code}")
    if code == FULL_SWING and not peak > half:
        raise MeasurementError(f"the global lines reach only {peak} V in full-swing writes")
    return peak


def check_read_line(figures):
    """The lowest level of the global read line, which must lie between the rails."""
    level = figures["grbl_low_v"]
    if not -0.1 < level < figures["supply_v"] + 0.1:
        raise MeasurementError(f"grbl_low_v = {level} V is not a level of the read line")
    return level


def check_reads(text, cycles):
    """Each read after the preset must return the word written to its row; the
    deck prints Q as word_CYCLE for every cycle after the preset."""
    expected = {cycle: word for cycle, word in stimulus.read_words(cycles).items()
                if cycle >= stimulus.PRESET_CYCLES}
    if not expected:
        raise MeasurementError("the stimulus has no read after the preset")
    words = read_figures(text, [f"word_{cycle}" for cycle in expected])
    for cycle, word in expected.items():
        if words[f"word_{cycle}"] != word:
            raise MeasurementError(f"the read in cycle {cycle} returned {int(words[f'word_{cycle}']):#06x}, "
                                   f"not {word:#06x}")
    return len(expected)


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(directory, name, text):
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"calibrated: simulating {path}", file=sys.stderr, flush=True)
    start = children_cpu_s()
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|^.*\bmeas\w*\b.*\bfailed", result.stdout):
        raise MeasurementError(f"ngspice failed on {name}.sp, see {directory}/{name}.log")
    return result.stdout, children_cpu_s() - start


class Bench:
    def __init__(self, environment):
        self.directory = environment["SIGNOFF_DIR"]
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.corner = environment["SIGNOFF_CORNER"]
        self.supply = float(environment["SIGNOFF_VDD"])
        self.cpu_s = {"search": 0.0, "energy": 0.0, "macro": 0.0}

    def trial(self, code, low_full, part):
        name = "calibrated_write_full" if low_full else f"calibrated_write_code{code}"
        deck = compose("calibrated write", self.header, self.netlist, WRITE_DECK,
                       [f".param code={pin_code(code)} low_full={int(low_full)}"])
        text, seconds = simulate(self.directory, name, deck)
        self.cpu_s[part] += seconds
        figures = read_figures(text, TRIAL)
        check_supply(figures["supply_v"], self.supply, name)
        passed = trial_passes(figures)
        verdict = "writes both ways" if passed else "fails"
        print(f"calibrated: {'full swing' if low_full else f'code {code}'} {verdict} ({seconds:.0f} s of CPU)",
              file=sys.stderr, flush=True)
        return passed, figures

    def macro(self, code):
        full = code == FULL_SWING
        deck = compose("calibrated macro", self.header, self.netlist, MACRO_DECK,
                       [f".param code={pin_code(code)}", f".include {STIMULUS[full]}"])
        text, seconds = simulate(self.directory, "calibrated_macro", deck)
        self.cpu_s["macro"] += seconds
        sequence = stimulus.calibrated_full_sequence() if full else stimulus.calibrated_sequence()
        names = [f"energy_cycle_{index}_j" for index in range(stimulus.PRESET_CYCLES, len(sequence))]
        figures = read_figures(text, MACRO + names)
        check_supply(figures["supply_v"], self.supply, "calibrated_macro")
        reads = check_reads(text, sequence)
        peak = check_line(figures, code)
        cycles = cycle_energies_pj(figures, sequence, figures["energy_vdd_j"])
        return figures, reads, peak, cycles


def main():
    try:
        bench = Bench(os.environ)

        # bisect the code, then try the calibrated code if the search has not
        trials = {}

        def passes(code):
            passed, trials[code] = bench.trial(code, False, "search")
            return passed

        lowest, results = bisect(passes)
        code = calibrated_code(lowest)
        if code < FULL_SWING:
            passed = results[code] if code in results else passes(code)
            if not passed:
                raise MeasurementError(f"code {lowest} writes but the calibrated code {code} does not")
        print(f"lowest_code = {lowest}")
        print(f"code = {code}")
        print(f"search_trials = {len(results)}", flush=True)
        if bench.corner != TYPICAL:
            print(f"cpu_s = {sum(bench.cpu_s.values()):.1f}")
            return 0

        # write energy at the code against full swing
        passed, full = bench.trial(code, True, "energy")
        if not passed:
            raise MeasurementError("the full-swing writes do not write the cell")
        full_split = energy_split_fj(full)
        code_split = full_split if code == FULL_SWING else energy_split_fj(trials[code])
        ratio = write_ratio_pct(code_split, full_split)

        # whole macro at the code, writes and reads alternating
        macro, reads, peak, cycles = bench.macro(code)
        grbl_low = check_read_line(macro)
        power = power_split_mw(macro)
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"calibrated: {error}", file=sys.stderr)
        return 1

    # print both splits, the ratio and the power
    for label, split in [("code", code_split), ("full", full_split)]:
        for name, value in split.items():
            print(f"energy_{label}_{name}_fj = {value:.2f}")
        print(f"energy_{label}_fj = {sum(split.values()):.2f}")
    print(f"write_ratio_pct = {ratio:.2f}")
    for name, value in power.items():
        print(f"power_{name}_uw = {value * 1000:.2f}")
    print(f"power_mw = {sum(power.values()):.4f}")
    for kind, value in cycles.items():
        print(f"energy_{kind}_cycle_pj = {value:.3f}")
    print(f"reads_ok = {reads}")
    print(f"line_peak_mv = {peak * 1000:.1f}")
    print(f"grbl_low_mv = {grbl_low * 1000:.1f}")
    for part, seconds in bench.cpu_s.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(bench.cpu_s.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
