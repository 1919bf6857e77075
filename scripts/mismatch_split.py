#!/usr/bin/env python3
"""Minimum-swing spread by device group"""

import argparse
import concurrent.futures
import csv
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "signoff/polarbias.toml"
BENCH = "minswing"
FIGURES = ("vmin_mv", "vmin_mirror_mv")
SUFFIX = "__mismatch"
KIT_DEVICE = "sky130_fd_pr__"
MATCH_MV = 0.01

# An entry is SCOPE:INSTANCE, with an empty scope for the top of the deck, or
# SCOPE:INSTANCE.INNER for a part of an instance whose master is placed more
# than once. An entry takes the whole subtree below it, and together the groups
# must hold every kit device of the deck exactly once.
GROUPS = [
    ("receiver", "receiver pair (MUPL MUPR MDNL MDNR)",
     ["assist:xmupl", "assist:xmupr", "assist:xmdnl", "assist:xmdnr"]),
    ("mux", "write mux (MMXL MMXR)", ["assist:xmmxl", "assist:xmmxr"]),
    ("read", "assist read path (MBUFL MBUFW MPCH MVPRE MFOOT)",
     ["assist:xmbufl", "assist:xmbufw", "assist:xmpch", "assist:xmvpre", "assist:xmfoot"]),
    ("driver", "write driver, all of it", [":xdriver"]),
    ("bias", "bias switch, all of it", [":xbias"]),
    ("cell0", "cell 0, the written cell", ["slice:xcell0"]),
    ("cells", "cells 1 to 15", [f"slice:xcell{number}" for number in range(1, 16)]),
    ("buffers", "bench buffers (buf_2, 3 x buf_4)", [":xdata", ":xdrven", ":xwlwr", ":xwwl"]),
]

# Finer groups, run only when asked for by name
EXTRA_GROUPS = [
    ("cell0_pullup", "cell 0 pull-ups (MPUL MPUR)", ["slice:xcell0.xmpul", "slice:xcell0.xmpur"]),
    ("cell0_pulldown", "cell 0 pull-downs (MPDL MPDR)", ["slice:xcell0.xmpdl", "slice:xcell0.xmpdr"]),
    ("cell0_access", "cell 0 write access (MPGL MPGR)", ["slice:xcell0.xmpgl", "slice:xcell0.xmpgr"]),
    ("cell0_read", "cell 0 read stack (MRDW MRDQ)", ["slice:xcell0.xmrdw", "slice:xcell0.xmrdq"]),
    ("follower", "write driver followers (MFH MFHB)", ["write_driver:xmfh", "write_driver:xmfhb"]),
    ("switch", "write driver data switches (MSH MSHB)", ["write_driver:xmsh", "write_driver:xmshb"]),
    ("driver_rest", "write driver pulls and gates",
     ["write_driver:xmph", "write_driver:xmnh", "write_driver:xmphb", "write_driver:xmnhb",
      "write_driver:xdinv", "write_driver:xselh", "write_driver:xselhb", "write_driver:xfullh",
      "write_driver:xfullhb", "write_driver:xpdh", "write_driver:xpdhb"]),
]

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Could not find include file|unknown subckt|"
                   r"^Too (few|many) parameters for subcircuit", re.M)


class SplitError(Exception):
    pass


def report(text):
    print(text, flush=True)


# statistics

def mean(values):
    if not values:
        raise SplitError("no values to average")
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation, N - 1 in the denominator"""
    if len(values) < 2:
        raise SplitError(f"a sigma needs at least 2 values, got {len(values)}")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# run logs

def read_figures(text):
    """Both figures of a minswing run log, or SplitError"""
    errors = [match.group(0).strip() for match in ERROR.finditer(text)]
    if errors:
        raise SplitError("ngspice reported: " + "; ".join(errors[:3]))
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^\s*{name}\s*=(.*)$", text)
        if len(lines) != 1:
            raise SplitError(f"{name} printed {len(lines)} times")
        try:
            value = float(lines[0].strip())
        except ValueError:
            raise SplitError(f"{name} is not a number: {lines[0].strip()!r}") from None
        if not math.isfinite(value):
            raise SplitError(f"{name} is not finite: {lines[0].strip()!r}")
        found[name] = value
    return found


def search_ends(text):
    """Figures whose bisection went the same way at every step, so that it ended at the
    top of the search (VG = VDD) or at its bottom (VG = 0)"""
    gates = [float(value) for value in re.findall(r"(?m)^vg_source\s+(\S+)\s*$", text)]
    supplies = [float(value) for value in re.findall(r"(?m)^vdd\s+(\S+)\s*$", text)]
    steps = 12
    if len(gates) != steps * len(FIGURES) or not supplies:
        raise SplitError(f"expected {steps * len(FIGURES)} initial VG levels in the log, found {len(gates)}")
    supply = supplies[0]
    ends = {}
    for index, name in enumerate(FIGURES):
        last = gates[(index + 1) * steps - 1]
        if last >= supply * (1 - 2.0 ** -9):
            ends[name] = "top"
        elif last <= supply * 2.0 ** -9:
            ends[name] = "bottom"
    return ends


# netlists

def split_words(line):
    """Words of a card, keeping quoted and bracketed expressions whole"""
    words, word, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            word += char
            if char == quote:
                quote = None
        elif char in "'\"":
            word += char
            quote = char
        elif char in "({":
            word += char
            depth += 1
        elif char in ")}":
            word += char
            depth -= 1
        elif char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if word:
        words.append(word)
    return words


def cards_of(text):
    """(first line, last line, card) with continuation lines joined"""
    cards = []
    for number, line in enumerate(text.split("\n")):
        if line.startswith("+") and cards:
            first, _, joined = cards[-1]
            cards[-1] = (first, number, joined + " " + line[1:])
        else:
            cards.append((number, number, line))
    return cards


def master_index(words):
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            return index - 2 if word.startswith("=") else index - 1
    return len(words) - 1


class Subckt:
    def __init__(self, name, source, words):
        self.name = name
        self.source = source
        self.header = words
        self.cards = []
        self.instances = {}


class Netlist:
    """Subcircuits and top-level instances of a deck, first definition winning as in ngspice.
    Only the files in editable can be rewritten; model files are not read."""

    def __init__(self, deck_path, editable):
        self.texts = {}
        self.editable = [os.path.abspath(path) for path in editable]
        self.subckts = {}
        self.definitions = {}
        self.top = Subckt("", os.path.abspath(deck_path), [])
        self._read(os.path.abspath(deck_path))

    def _read(self, path):
        if path in self.texts:
            return
        if not os.path.isfile(path):
            raise SplitError(f"missing netlist file {path}")
        text = open(path).read()
        self.texts[path] = text
        scope = self.top if os.path.abspath(path) == self.top.source else None
        control = False
        for first, last, card in cards_of(text):
            words = split_words(card)
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            if control:
                continue
            if keyword == ".include":
                target = os.path.expandvars(words[1].strip("\"'"))
                target = os.path.join(os.path.dirname(path), target)
                if "/libs.tech/" not in target:
                    self._read(os.path.abspath(target))
            elif keyword == ".subckt":
                name = words[1].lower()
                self.definitions[name] = self.definitions.get(name, 0) + 1
                scope = Subckt(name, path, words) if name not in self.subckts else None
                if scope is not None:
                    self.subckts[name] = scope
            elif keyword == ".ends":
                scope = self.top if path == self.top.source else None
            elif scope is not None:
                scope.cards.append((first, last, card))
                if keyword[0] == "x":
                    scope.instances[keyword] = (first, last, words)
                elif keyword[0] == "m":
                    raise SplitError(f"bare device {words[0]} in {scope.name}: its mismatch cannot be switched")

    def instance(self, entry):
        scope_name, _, path = entry.lower().partition(":")
        name, _, inner = path.partition(".")
        scope = self.top if scope_name == "" else self.subckts.get(scope_name)
        if scope is None:
            raise SplitError(f"{entry}: no subcircuit {scope_name}")
        if scope_name and self.definitions[scope_name] != 1:
            raise SplitError(f"{entry}: {scope_name} is defined {self.definitions[scope_name]} times")
        if scope.source not in self.editable:
            raise SplitError(f"{entry}: {scope_name or 'the top'} is in {scope.source}, which is not rewritten")
        if name not in scope.instances:
            raise SplitError(f"{entry}: no instance {name} in {scope_name or 'the top of the deck'}")

        # follow the path below the instance
        words = scope.instances[name][2]
        for step in filter(None, inner.split(".")):
            below = self.subckts.get(words[master_index(words)].lower())
            if below is None or step not in below.instances:
                raise SplitError(f"{entry}: no instance {step} below {name}")
            words = below.instances[step][2]
        return scope, scope.instances[name]

    def leaves(self):
        """(path, every entry that would hold it) of each kit device reached from the top,
        and the number of times that each subcircuit is placed"""
        found, placed = [], {}

        # Entries that end at the parent are carried down one level, and every entry
        # met on the way is kept, since an entry holds its whole subtree.
        def walk(scope, path, above, ending):
            for name, (_, _, words) in scope.instances.items():
                master = words[master_index(words)].lower()
                here = [entry + "." + name for entry in ending] + [f"{scope.name}:{name}"]
                if master.startswith(KIT_DEVICE):
                    found.append((path + name, above + here))
                elif master in self.subckts:
                    placed[master] = placed.get(master, 0) + 1
                    walk(self.subckts[master], path + name + ".", above + here, here)
                else:
                    raise SplitError(f"{path}{name}: no subcircuit {master}")

        walk(self.top, "", [], [])
        return found, placed


def check_groups(netlist, groups):
    """Every kit device of the deck in exactly one group, and every scope placed once"""
    leaves, placed = netlist.leaves()
    problems = []
    for key, _, entries in groups:
        for entry in entries:
            netlist.instance(entry)
            scope = entry.lower().partition(":")[0]
            if scope and placed.get(scope, 0) != 1:
                problems.append(f"group {key}: {scope} is placed {placed.get(scope, 0)} times")
    for path, trail in leaves:
        owners = [key for key, _, entries in groups if any(entry.lower() in trail for entry in entries)]
        if len(owners) != 1:
            problems.append(f"{path} is in {len(owners)} groups" + (f" ({', '.join(owners)})" if owners else ""))
    if problems:
        raise SplitError("the groups do not split the deck: " + "; ".join(problems[:10]))
    return len(leaves)


def kit_copy(name, model_files, cache):
    """The kit's subcircuit NAME under NAME + SUFFIX, with its mismatch switched on"""
    for path in model_files:
        if path not in cache:
            cache[path] = open(path).read()
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", cache[path])
        if match:
            text = match.group(0)
            text = re.sub(rf"(?i)^(\.subckt\s+){re.escape(name)}", rf"\g<1>{name}{SUFFIX}", text, count=1)
            text = re.sub(r"(?im)^(\s*\.ends)\b.*$", rf"\1 {name}{SUFFIX}", text)
            text, switches = re.subn(r"(?i)\bmc_mm_switch\b", "1", text)
            if switches == 0:
                raise SplitError(f"{name} in {path} has no MC_MM_SWITCH term")
            return text
    raise SplitError(f"no subcircuit {name} in the model files")


def switch_on(netlist, entries, model_files, cache=None):
    """Rewritten editable files, {path: text}, with each entry's instance moved to a copy of
    its master whose kit devices have mismatch on, and the text of those copies"""
    cache = {} if cache is None else cache
    wanted = {}
    for entry in entries:
        scope, card = netlist.instance(entry)
        inner = entry.lower().partition(":")[2].partition(".")[2]
        wanted.setdefault((scope.source, card[0]), (card, set()))[1].add(inner)
    copies, done = [], set()

    def rename(card, master):
        words = split_words(card)
        index = master_index(words)
        return " ".join(words[:index] + [master] + words[index + 1:])

    # copy a master with every kit device below it switched on
    def copy(name):
        if name in done:
            return name + SUFFIX
        done.add(name)
        if name.startswith(KIT_DEVICE):
            copies.append(kit_copy(name, model_files, cache))
            return name + SUFFIX
        subckt = netlist.subckts.get(name)
        if subckt is None:
            raise SplitError(f"no subcircuit {name}")
        lines = [" ".join([".subckt", name + SUFFIX] + subckt.header[2:])]
        for _, _, card in subckt.cards:
            words = split_words(card)
            if words and words[0][0] in "xX":
                card = rename(card, copy(words[master_index(words)].lower()))
            lines.append(card)
        lines.append(f".ends {name}{SUFFIX}")
        copies.append("\n".join(lines))
        return name + SUFFIX

    # copy a master with only the given paths below it switched on
    def part(name, paths):
        new = f"{name}__part_" + "_".join(sorted(paths)).replace(".", "_")
        if new in done:
            return new
        done.add(new)
        subckt = netlist.subckts[name]
        nested = {}
        for path in paths:
            head, _, rest = path.partition(".")
            nested.setdefault(head, set()).add(rest)
        lines = [" ".join([".subckt", new] + subckt.header[2:])]
        for _, _, card in subckt.cards:
            words = split_words(card)
            if words and words[0].lower() in nested:
                master = words[master_index(words)].lower()
                inner = nested[words[0].lower()]
                card = rename(card, copy(master) if "" in inner else part(master, inner))
            lines.append(card)
        lines.append(f".ends {new}")
        copies.append("\n".join(lines))
        return new

    edits = {}
    for (source, first), ((_, last, words), paths) in sorted(wanted.items()):
        master = words[master_index(words)].lower()
        target = copy(master) if "" in paths else part(master, paths)
        edits.setdefault(source, {})[first] = (last, rename(" ".join(words), target))

    # rewrite the cards, last first
    texts = {}
    for path in netlist.editable:
        lines = netlist.texts[path].split("\n")
        for first in sorted(edits.get(path, {}), reverse=True):
            last, card = edits[path][first]
            lines[first:last + 1] = [card]
        texts[path] = "\n".join(lines)
    return texts, "\n\n".join(copies) + "\n"


def set_deck(text, seed=None, switch=None, includes=None):
    """The deck with its seed, its global mismatch switch or its cell include replaced"""
    if seed is not None:
        text, count = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
        if count != 1:
            raise SplitError(f"the deck has {count} seed options, expected 1")
    if switch is not None:
        # signoff sets the switch again after the control block, so every card is changed
        text, count = re.subn(r"(?im)^\.param MC_MM_SWITCH=\S+", f".param MC_MM_SWITCH={switch}", text)
        if count == 0:
            raise SplitError("the deck never sets MC_MM_SWITCH")
    if includes is not None:
        lines = "\n".join(f'.include "{path}"' for path in includes)
        text, count = re.subn(r"(?m)^\.include \"?cells\.spice\"?\s*$", lambda _: lines, text)
        if count != 1:
            raise SplitError(f"the deck includes cells.spice {count} times, expected 1")
    return text


# runs

def model_files_of(deck_text):
    return [os.path.expandvars(path.strip("\"'")) for path in re.findall(r"(?m)^\.include\s+(\S+)", deck_text)
            if "/libs.tech/" in path]


def base_run(corner, temp, vdd, folder, jobs):
    """signoff's own two samples at the condition, for the header and cells of its deck"""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"temp={temp:g}"]
    if vdd is not None:
        command += ["--at", f"vdd={vdd:g}"]
    command += ["--samples", "2", "-j", str(min(jobs, 2)), "--out", folder]
    report(f"split: {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    samples = []
    for seed in (1, 2):
        found = glob.glob(os.path.join(folder, "spec", BENCH, f"{corner}_*sample_{seed}"))
        if len(found) != 1:
            raise SplitError(f"signoff left {len(found)} folders for sample {seed}:\n{done.stdout}{done.stderr}")
        samples.append(found[0])

    # A missed row on two samples is not a fault of the runs, so only a broken run counts.
    figures = []
    for sample in samples:
        log = os.path.join(sample, "run.log")
        if not os.path.isfile(log):
            raise SplitError(f"signoff wrote no run log in {sample}:\n{done.stdout}{done.stderr}")
        figures.append(read_figures(open(log, errors="replace").read()))
    if done.returncode not in (0, 1):
        raise SplitError(f"signoff exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    init = os.path.join(folder, "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise SplitError(f"signoff left no start-up file at {init}")
    return samples[0], figures, init


def run_deck(folder, deck_text, environment):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    log = os.path.join(folder, "run.log")
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    text = open(log, errors="replace").read()
    if process.returncode != 0:
        tail = "\n".join(line for line in text.split("\n")[-8:] if line.strip())
        raise SplitError(f"ngspice exited with {process.returncode} in {folder}:\n{tail}")
    try:
        figures = read_figures(text)
        ends = search_ends(text)
    except SplitError as error:
        raise SplitError(f"{folder}: {error}") from None
    return {"figures": figures, "ends": ends, "cpu": cpu, "wall": wall}


class Runner:
    def __init__(self, jobs, environment):
        self.jobs = jobs
        self.environment = environment
        self.cpu = 0.0
        self.count = 0

    def run(self, tasks):
        """Run (label, folder, deck text) tasks, jobs at a time; stop at the first failure"""
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(run_deck, folder, text, self.environment): label for label, folder, text in tasks}
            try:
                for future in concurrent.futures.as_completed(futures):
                    label = futures[future]
                    result = future.result()
                    results[label] = result
                    self.cpu += result["cpu"]
                    self.count += 1
                    ends = "".join(f", {name} search ended at its {end}" for name, end in result["ends"].items())
                    values = ", ".join(f"{name} {value:.2f}" for name, value in result["figures"].items())
                    report(f"  [{len(results)}/{len(tasks)}] {label}: {values} "
                           f"({result['cpu']:.1f} s CPU){ends}")
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
        return results


def summarise(name, label, values):
    row = {"group": name, "label": label, "samples": len(values[FIGURES[0]])}
    for figure in FIGURES:
        row[f"{figure}_mean"] = mean(values[figure])
        row[f"{figure}_sigma"] = sigma(values[figure]) if len(values[figure]) > 1 else float("nan")
    return row


def split(corner, temp, vdd, samples, jobs, out, chosen):
    tag = f"{corner}_temp_{temp:g}" + (f"_vdd_{vdd:g}" if vdd is not None else "")
    folder = os.path.abspath(os.path.join(out, tag))
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)

    # take the deck from signoff's own Monte Carlo run
    sample, signoff_figures, init = base_run(corner, temp, vdd, os.path.join(folder, "base"), jobs)
    deck_text = open(os.path.join(sample, "run.sp")).read()
    report(f"split: deck {deck_text.split(chr(10))[0].lstrip('* ')}, from {sample}")
    spice_folder = os.path.join(folder, "spice")
    os.makedirs(spice_folder)
    shutil.copy(init, os.path.join(spice_folder, ".spiceinit"))
    environment = dict(os.environ, SPICE_USERINIT_DIR=spice_folder, OMP_NUM_THREADS="1", PDK="sky130A")
    base_deck = os.path.join(folder, "deck", "run.sp")
    base_cells = os.path.join(folder, "deck", "cells.spice")
    os.makedirs(os.path.dirname(base_deck))
    shutil.copy(os.path.join(sample, "run.sp"), base_deck)
    shutil.copy(os.path.join(sample, "cells.spice"), base_cells)

    # check that the groups split the deck
    netlist = Netlist(base_deck, [base_deck, base_cells])
    devices = check_groups(netlist, GROUPS)
    report(f"split: {devices} kit devices, each in exactly one of {len(GROUPS)} groups")
    model_files = model_files_of(deck_text)
    cache = {}

    # build one deck per group, with every device outside it at MC_MM_SWITCH = 0
    def group_deck(key, entries):
        group_folder = os.path.join(folder, key)
        os.makedirs(group_folder, exist_ok=True)
        texts, copies = switch_on(netlist, entries, model_files, cache)
        cells = os.path.join(group_folder, "cells.spice")
        extra = os.path.join(group_folder, "mismatch.spice")
        with open(cells, "w") as handle:
            handle.write(texts[base_cells])
        with open(extra, "w") as handle:
            handle.write(copies)
        return set_deck(texts[base_deck], switch=0, includes=[cells, extra])

    reference = set_deck(deck_text, includes=[base_cells])
    decks = {"all": reference}
    for key, _, entries in chosen:
        decks[key] = group_deck(key, entries)
    every_entry = [entry for _, _, entries in GROUPS for entry in entries]
    decks["union"] = group_deck("union", every_entry)
    decks["none"] = set_deck(deck_text, switch=0, includes=[base_cells])
    runner = Runner(jobs, environment)

    # check the machinery on seeds 1 and 2 before the long runs
    report("split: checking seeds 1 and 2 against signoff, and every group on at once against all devices")
    checks = runner.run([
        ("all, seed 1", os.path.join(folder, "all", "seed_1"), set_deck(reference, seed=1)),
        ("all, seed 2", os.path.join(folder, "all", "seed_2"), set_deck(reference, seed=2)),
        ("every group on, seed 1", os.path.join(folder, "union", "seed_1"), set_deck(decks["union"], seed=1)),
        ("no mismatch", os.path.join(folder, "none", "seed_1"), set_deck(decks["none"], seed=1)),
    ])
    pairs = [("all, seed 1", signoff_figures[0], "signoff sample 1"), ("all, seed 2", signoff_figures[1], "signoff sample 2"),
             ("every group on, seed 1", checks["all, seed 1"]["figures"], "all, seed 1")]
    for label, expected, source in pairs:
        for figure in FIGURES:
            if abs(checks[label]["figures"][figure] - expected[figure]) > MATCH_MV:
                raise SplitError(f"{label} gives {figure} = {checks[label]['figures'][figure]}, "
                                 f"{source} gives {expected[figure]}")
    report("split: the decks reproduce signoff's samples and the all-on run")

    # run every group at every seed
    tasks = []
    for key in ["all"] + [key for key, _, _ in chosen]:
        for seed in range(1, samples + 1):
            if key == "all" and seed <= 2:
                continue
            tasks.append((f"{key}, seed {seed}", os.path.join(folder, key, f"seed_{seed}"), set_deck(decks[key], seed=seed)))
    report(f"split: {len(tasks)} runs, {jobs} at a time")
    results = dict(runner.run(tasks))
    results.update({label: checks[label] for label in ("all, seed 1", "all, seed 2")})

    # collect the samples
    labels = {"all": "all devices (reference)"}
    labels.update({key: label for key, label, _ in chosen})
    rows, ends = [], []
    with open(os.path.join(folder, "samples.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "seed", *FIGURES, "cpu_s"])
        values = {}
        for key in labels:
            values[key] = {figure: [] for figure in FIGURES}
            for seed in range(1, samples + 1):
                result = results[f"{key}, seed {seed}"]
                writer.writerow([key, seed, *(result["figures"][figure] for figure in FIGURES), f"{result['cpu']:.2f}"])
                for figure in FIGURES:
                    values[key][figure].append(result["figures"][figure])
                ends += [f"{key}, seed {seed}: {figure} at its {end}" for figure, end in result["ends"].items()]
            rows.append(summarise(key, labels[key], values[key]))
    nominal = checks["no mismatch"]["figures"]
    rows.append({"group": "none", "label": "no mismatch (1 run)", "samples": 1,
                 **{f"{figure}_mean": nominal[figure] for figure in FIGURES},
                 **{f"{figure}_sigma": float("nan") for figure in FIGURES}})
    groups = [row for row in rows if row["group"] not in ("all", "none")]
    total = {"group": "rss", "label": "root-sum-square of the groups", "samples": samples}
    shifts = {"group": "sum", "label": "sum of group shifts per seed", "samples": samples}
    for figure in FIGURES:
        total[f"{figure}_mean"] = float("nan")
        total[f"{figure}_sigma"] = root_sum_square([row[f"{figure}_sigma"] for row in groups])
        summed = [nominal[figure] + sum(values[row["group"]][figure][index] - nominal[figure] for row in groups)
                  for index in range(samples)]
        shifts[f"{figure}_mean"] = mean(summed)
        shifts[f"{figure}_sigma"] = sigma(summed)
    rows += [total, shifts]
    with open(os.path.join(folder, "summary.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # print the table
    report("")
    report(f"minswing split at {deck_text.split(chr(10))[0].lstrip('* ').replace('run at ', '')}, "
           f"seeds 1 to {samples}, runs in {folder}")
    report(f"{'group':50} {'vmin_mv':>16} {'vmin_mirror_mv':>16}")
    report(f"{'':50} {'mean':>8}{'sigma':>8} {'mean':>8}{'sigma':>8}")
    for row in rows:
        cells = "".join(f" {row[f'{figure}_mean']:8.1f}{row[f'{figure}_sigma']:8.1f}".replace("nan", "  -")
                        for figure in FIGURES)
        report(f"{row['label']:50}{cells}")
    reference_row = rows[0]
    ratios = ", ".join(f"{figure} {total[f'{figure}_sigma'] / reference_row[f'{figure}_sigma']:.2f}" for figure in FIGURES)
    report(f"root-sum-square over all-on sigma: {ratios}")
    report("searches that ended at a bound: " + ("; ".join(ends) if ends else "none"))
    report(f"CPU time: {runner.cpu / 60:.1f} min in {runner.count} ngspice runs "
           f"({runner.cpu / runner.count:.1f} s a run), besides signoff's two samples")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fs")
    parser.add_argument("--temp", type=float, default=-40.0)
    parser.add_argument("--vdd", type=float, help="supply in volts (default: the corner's)")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "mismatch_split"))
    parser.add_argument("--groups", help="group names, with commas between them (default: all of "
                        + ", ".join(key for key, _, _ in GROUPS) + "; also " + ", ".join(key for key, _, _ in EXTRA_GROUPS) + ")")
    args = parser.parse_args(argv)
    known = {key: (key, label, entries) for key, label, entries in GROUPS + EXTRA_GROUPS}
    names = args.groups.split(",") if args.groups else [key for key, _, _ in GROUPS]
    if unknown := [name for name in names if name not in known]:
        parser.error(f"unknown groups: {', '.join(unknown)}")
    if args.samples < 3 or args.jobs < 1:
        parser.error("--samples takes 3 or more and --jobs 1 or more")
    try:
        split(args.corner, args.temp, args.vdd, args.samples, args.jobs, args.out, [known[name] for name in names])
    except SplitError as error:
        print(f"split: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
