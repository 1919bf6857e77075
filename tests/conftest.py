"""Bench runs on a copy of the project"""

import glob
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
PARTS = ["Makefile", "benches", "spice", "xschem", "signoff", "scripts"]
TOOLS = ["signoff", "ngspice", "xschem", "make", "patch"]


class BenchRun:
    def __init__(self, folder, done):
        self.folder = folder
        self.returncode = done.returncode
        self.output = done.stdout + done.stderr
        # a deck bench logs to run.log, a command bench to command.log and its own decks' logs
        logs = sorted(glob.glob(os.path.join(folder, "build", "signoff", "**", "*.log"), recursive=True))
        self.log = "".join(open(path, errors="replace").read() for path in logs)
        self.commands = "".join(open(path, errors="replace").read() for path in logs
                                if os.path.basename(path) == "command.log")

    def figure(self, name):
        found = re.findall(rf"\b{name}=(-?[0-9.]+(?:e[-+]?[0-9]+)?)\b", self.output, re.I)
        assert len(found) == 1, f"{name} printed {len(found)} times:\n{self.output}"
        return float(found[0])

    def printed(self, name):
        # signoff's summary line cuts a long list of figures, so read the command's own output
        found = re.findall(rf"^{name} = (\S+)$", self.commands, re.M)
        assert len(found) == 1, f"{name} printed {len(found)} times:\n{self.commands}"
        return float(found[0])



def fake_ngspice(tmp_path, script):
    """A folder holding an executable named ngspice that runs script, to put first on PATH."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(script)
    fake.chmod(0o755)
    return tools

@pytest.fixture
def signoff_sim(tmp_path_factory, capsys):
    def report(text):
        with capsys.disabled():
            print(f"\n  {text}", end="", flush=True)

    def run(bench, patch=None):
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            pytest.fail("missing tools: " + ", ".join(missing))

        # copy what a run needs
        folder = str(tmp_path_factory.mktemp(bench))
        report(f"{bench}: copying the project to {folder}")
        for part in PARTS:
            source = os.path.join(ROOT, part)
            if os.path.isdir(source):
                shutil.copytree(source, os.path.join(folder, part))
            else:
                shutil.copy2(source, os.path.join(folder, part))

        # plant the test bug
        if patch is not None:
            report(f"{bench}: applying tests/cases/{patch}")
            done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", os.path.join(CASES, patch)],
                                  cwd=folder, capture_output=True, text=True)
            assert done.returncode == 0, f"{patch} does not apply:\n{done.stdout}{done.stderr}"

        # build the netlists, then simulate
        done = subprocess.run(["make", "netlists"], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, f"make netlists failed:\n{done.stdout}{done.stderr}"
        command = ["signoff", "sim", "signoff/polarbias.toml", bench, "--corner", "tt", "--samples", "0", "-j", "1"]
        report(f"{bench}: running {' '.join(command)}")
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800)
        result = BenchRun(folder, done)
        report(f"{bench}: exit code {result.returncode}")
        return result

    return run
