"""Tests of the whole-macro bench's bit count: its .control block runs on a
small deck whose Q pins are sources with a known read-out."""

import os
import re
import shutil
import subprocess

import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from stimulus import FIRST_EDGE_NS, PERIOD_NS, macro_sequence  # noqa: E402

CYCLES = len(macro_sequence())


def control_block():
    text = open(os.path.join(ROOT, "benches", "macro.sp")).read()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def expected(cycle, column):
    """The checked reads: the checkerboard at cycles 33 to 48, its inverse at 65 to 80."""
    for first, inverse in ((33, 0), (65, 1)):
        if first <= cycle < first + 16:
            row = (cycle - first + inverse) % 16
            return (row + column + inverse) % 2
    return 0


def deck(q_of, stop_ns=2030):
    lines = ["bit-count test", "vdd vdd 0 1.8"]
    for column in range(16):
        points = []
        for cycle in range(CYCLES):
            level = 1.8 * q_of(cycle, column)
            start = FIRST_EDGE_NS + PERIOD_NS * cycle + 2.0
            points.append(f"{start:g}n {level:g}")
            points.append(f"{start + PERIOD_NS - 0.1:g}n {level:g}")
        lines.append(f"vq{column} q{column} 0 pwl(0 0 {' '.join(points)})")
        lines.append(f"rq{column} q{column} 0 1meg")
    block, count = re.subn(r"^tran (\S+) 2030n$", rf"tran \g<1> {stop_ns}n", control_block(), flags=re.M)
    assert count == 1, "the macro bench has no 'tran STEP 2030n' line"
    return "\n".join(lines) + "\n" + block + "\n.end\n"


def run(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "count.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", "-n", str(path)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    found = re.findall(r"^bits_ok = ([0-9.e+]+)", done.stdout, re.M)
    return done.returncode, [float(value) for value in found], done.stdout


def test_every_bit_right_gives_512(tmp_path):
    code, found, _ = run(tmp_path, deck(expected))
    assert code == 0 and found == [512]


def test_inverted_outputs_give_0(tmp_path):
    code, found, _ = run(tmp_path, deck(lambda cycle, column: 1 - expected(cycle, column)))
    assert code == 0 and found == [0]


def test_one_wrong_bit_in_each_pass_is_counted(tmp_path):
    def q_of(cycle, column):
        wrong = (cycle, column) in ((40, 3), (80, 15))
        return 1 - expected(cycle, column) if wrong else expected(cycle, column)
    code, found, _ = run(tmp_path, deck(q_of))
    assert code == 0 and found == [510]


def test_reads_one_cycle_late_fail(tmp_path):
    # a read-out that lags by a cycle gives the row above, the opposite value
    code, found, _ = run(tmp_path, deck(lambda cycle, column: expected(cycle - 1, column)))
    assert code == 0 and found[0] <= 32


def test_read_that_leaves_q_unchanged_fails(tmp_path):
    # the first inverse read keeps the word of the last checkerboard read
    def q_of(cycle, column):
        return expected(48, column) if cycle == 65 else expected(cycle, column)
    code, found, _ = run(tmp_path, deck(q_of))
    assert code == 0 and found == [496]


def test_short_transient_fails_without_a_count(tmp_path):
    code, found, out = run(tmp_path, deck(expected, stop_ns=1000))
    assert code != 0 and found == []
    assert "transient stopped" in out


def test_missing_output_fails_without_a_count(tmp_path):
    text = deck(expected).replace("vq7 q7 0", "vq7 qseven 0").replace("rq7 q7 0", "rq7 qseven 0")
    code, found, out = run(tmp_path, text)
    assert code != 0 and found == []
    assert "samples of Q missing" in out
