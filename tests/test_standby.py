"""Standby supply split and standby bench checks"""

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "split_supplies.py")
BENCH = os.path.join(ROOT, "benches", "standby.sp")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import split_supplies  # noqa: E402

SMALL = {
    "files": ["supply_split.spice"],
    "top": "top",
    "blocks": [
        ("bank", r"xinv\d+", "VDD_INVERTERS", 4),
        ("bank", r"xkeep", "VDD_KEEPERS", 2),
        ("top", r"xclock", "VDD_CLOCK", 1),
    ],
}


def small_plan(blocks):
    return dict(SMALL, blocks=blocks)


def run_script(source, out):
    return subprocess.run([sys.executable, SCRIPT, "--source", str(source), "--out", str(out)],
                          capture_output=True, text=True)


def copy_spice(tmp_path):
    source = tmp_path / "spice"
    shutil.copytree(os.path.join(ROOT, "spice"), source)
    return source


# the small hierarchy

def test_small_hierarchy_counts_every_block(tmp_path):
    counts = split_supplies.generate(CASES, tmp_path, SMALL)
    assert counts == {"VDD_INVERTERS": 4, "VDD_KEEPERS": 2, "VDD_CLOCK": 1}
    bank = (tmp_path / "bank.spice").read_text()
    assert "xinv1 MID OUT VDD_INVERTERS VSS inverter" in bank
    assert "xkeep OUT VDD_KEEPERS VSS keeper" in bank
    assert "ckeep OUT VSS 1f" in bank
    assert "xclock IN VDD_CLOCK VSS clock_cell" in (tmp_path / "top.spice").read_text()


def test_small_hierarchy_finds_a_keeper_left_on_vdd(tmp_path):
    plan = small_plan([block for block in SMALL["blocks"] if block[2] != "VDD_KEEPERS"])
    with pytest.raises(split_supplies.SplitError, match=r"2 leaves left on the plain VDD: xbank0\.xkeep, xbank1\.xkeep"):
        split_supplies.generate(CASES, tmp_path, plan)


def test_small_hierarchy_refuses_a_pattern_that_matches_nothing(tmp_path):
    plan = small_plan(SMALL["blocks"] + [("top", r"xreset", "VDD_RESET", 1)])
    with pytest.raises(split_supplies.SplitError, match="no instance found for VDD_RESET"):
        split_supplies.generate(CASES, tmp_path, plan)


def test_small_hierarchy_checks_the_instance_count(tmp_path):
    plan = small_plan([("bank", r"xinv\d+", "VDD_INVERTERS", 2)] + SMALL["blocks"][1:])
    with pytest.raises(split_supplies.SplitError, match=r"VDD_INVERTERS 4 \(expected 2\)"):
        split_supplies.generate(CASES, tmp_path, plan)


# the macro's own levels

def test_macro_levels_split(tmp_path):
    done = run_script(os.path.join(ROOT, "spice"), tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert "VDD_ARRAY feeds 256 instances" in done.stdout
    assert "VDD_DECODER feeds 1 instances" in done.stdout
    assert sorted(os.listdir(tmp_path / "out")) == ["column.spice", "polarbias_sram.spice", "slice.spice"]


def test_missing_level_fails(tmp_path):
    source = copy_spice(tmp_path)
    (source / "column.spice").unlink()
    done = run_script(source, tmp_path / "out")
    assert done.returncode != 0 and "missing file" in done.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_level_fails(tmp_path):
    source = copy_spice(tmp_path)
    path = source / "slice.spice"
    path.write_text(path.read_text().replace(".ends slice", ""))
    done = run_script(source, tmp_path / "out")
    assert done.returncode != 0 and "has no .ends" in done.stderr


def test_unknown_element_fails(tmp_path):
    source = copy_spice(tmp_path)
    path = source / "column.spice"
    path.write_text(path.read_text().replace("* read path", "qstray GRBL VREF VSS npn\n* read path"))
    done = run_script(source, tmp_path / "out")
    assert done.returncode != 0 and "unknown kind" in done.stderr


def test_new_block_on_plain_vdd_fails(tmp_path):
    source = copy_spice(tmp_path)
    path = source / "column.spice"
    keeper = "xkeeper Q VSS VSS VDD VDD QK sky130_fd_sc_hd__inv_1\n* read path"
    path.write_text(path.read_text().replace("* read path", keeper))
    done = run_script(source, tmp_path / "out")
    assert done.returncode != 0
    assert "16 leaves left on the plain VDD: xcolumn0.xkeeper" in done.stderr


def test_lost_cell_fails(tmp_path):
    source = copy_spice(tmp_path)
    path = source / "slice.spice"
    path.write_text(re.sub(r"^xcell15 .*\n", "", path.read_text(), flags=re.M))
    done = run_script(source, tmp_path / "out")
    assert done.returncode != 0 and "VDD_ARRAY 240 (expected 256)" in done.stderr


def test_bench_feeds_every_block_net():
    text = open(BENCH).read()
    nets = [net for _, _, net, _ in split_supplies.MACRO["blocks"]]
    globals_ = re.findall(r"^\.global (.*)$", text, re.M)
    assert len(globals_) == 1 and sorted(globals_[0].split()) == sorted(nets)
    for net in nets:
        ammeters = re.findall(rf"^(v\w+) vdd {net} 0$", text, re.M)
        assert len(ammeters) == 1, f"{net} has {len(ammeters)} ammeters"
        assert re.search(rf"^meas tran leak_\w+ avg i\({ammeters[0]}\) from=100n to=200n$", text, re.M), net


# the bench's checks, on a deck of ideal sources

def control_block():
    text = open(BENCH).read()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def deck(level=lambda column, row: (column % 2, column % 2), plain_load=False):
    """Sources for the supply, pins and cells; level gives each cell's Q at the start and the end."""
    lines = ["standby check test", "vdd vdd 0 1.95"]
    loads = {"varray": "1meg", "vassist_cells": "100meg", "vdrivers": "50meg", "vbias_switches": "200meg",
             "vflops": "100meg", "vsense": "80meg", "vreference": "40meg", "vcontrol": "20meg",
             "vdecoder": "100meg"}
    for source, load in loads.items():
        lines.append(f"{source} vdd {source}_rail 0")
        lines.append(f"r{source} {source}_rail 0 {load}")
    if plain_load:
        lines.append("rplain vdd 0 10meg")
    lines += ["vbp vbp 0 0.1", "rbp vbp 0 100meg", "vbn vbn 0 -0.1", "rbn vbn 0 50meg", "vref vref 0 1.9",
              "rref vref 0 1g"]
    for column in range(16):
        for row in range(16):
            start, end = level(column, row)
            node = f"xmacro.xcolumn{column}.xslice.xcell{row}"
            lines.append(f"vq_{column}_{row} {node}.q 0 pwl(0 {1.95 * start:g} 200n {1.95 * end:g})")
            lines.append(f"vqb_{column}_{row} {node}.qb 0 pwl(0 {1.95 * (1 - start):g} 200n {1.95 * (1 - end):g})")
    return "\n".join(lines) + "\n" + control_block() + "\n.end\n"


def run_deck(tmp_path, text, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "standby.sp"
    path.write_text(text)
    with capsys.disabled():
        print(f"\n  running {path}", end="", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$",
                                                                 done.stdout, re.M | re.I)}
    return done.returncode, figures, done.stdout


def test_blocks_add_up(tmp_path, capsys):
    code, figures, out = run_deck(tmp_path, deck(), capsys)
    assert code == 0, out
    assert figures["unset_cells"] == 0 and figures["stripe_errors"] == 0
    assert figures["leak_array_ua"] == pytest.approx(1.95, rel=1e-3)
    assert figures["leak_control_ua"] == pytest.approx(0.0975, rel=1e-3)
    assert figures["leak_vbn_ua"] == pytest.approx(0.002, rel=1e-3)
    total = 1.95e6 * sum(1 / float(value.replace("meg", "e6")) for value in
                         ["1meg", "100meg", "50meg", "200meg", "100meg", "80meg", "40meg", "20meg", "100meg"])
    total += 0.001 + 0.002 + 1.9e-3
    assert figures["leak_ua"] == pytest.approx(total, rel=1e-3)
    assert figures["blocks_error_pct"] < 1e-3


def test_current_off_the_ammeters_fails(tmp_path, capsys):
    code, figures, out = run_deck(tmp_path, deck(plain_load=True), capsys)
    assert code != 0
    assert figures["blocks_error_pct"] > 1
    assert "the blocks add up to" in out


def test_cell_between_the_rails_fails(tmp_path, capsys):
    def level(column, row):
        return (column % 2, 0.45) if (column, row) == (3, 7) else (column % 2, column % 2)
    code, figures, out = run_deck(tmp_path, deck(level), capsys)
    assert code != 0
    assert figures["unset_cells"] == 1 and figures["stripe_errors"] == 1
    assert "leak_ua" not in figures


def test_cell_off_its_stripe_at_the_start_fails(tmp_path, capsys):
    def level(column, row):
        return (1 - column % 2, column % 2) if (column, row) == (0, 0) else (column % 2, column % 2)
    code, figures, out = run_deck(tmp_path, deck(level), capsys)
    assert code != 0
    assert figures["unset_cells"] == 0 and figures["stripe_errors"] == 1


def test_missing_cell_node_fails(tmp_path, capsys):
    text = deck().replace("xmacro.xcolumn15.xslice.xcell15.qb", "xmacro.xcolumn15.xslice.xcell15.qbar")
    code, figures, out = run_deck(tmp_path, text, capsys)
    assert code != 0
    assert figures["unset_cells"] == 1 and figures["stripe_errors"] == 1
