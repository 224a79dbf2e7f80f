"""Runs the small known-answer decks in tests/cases through ngspice."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_case(name, folder, params=None):
    """Run tests/cases/NAME with .param lines replaced; return (values, log)."""
    return run_text(case_text(name, params), folder, name)


def case_text(name, params=None):
    """tests/cases/NAME with the given .param values, each set on a line or among others."""
    text = (CASES / name).read_text()
    for key, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^(\.param\b.*[ \t]){key}=\S+", rf"\g<1>{key}={value}", text)
        assert count == 1, f"{name} has no .param {key}"
    return text


def run_text(text, folder, name="deck.spice"):
    """Run a deck on one thread; return (values, log)."""
    text = text.replace("../../benches/", f"{ROOT}/benches/")
    deck = Path(folder) / name
    deck.write_text(text)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values, log
