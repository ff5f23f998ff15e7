# Shared test fixtures

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# put the checkout ahead of any installed copy
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return CASES


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


@pytest.fixture
def run_post():
    """Run the command line with SIGNOFF_DIR set to folder and return (code, figures, stdout, stderr)."""

    def run(*arguments, folder=CASES, cwd=ROOT):
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        result = subprocess.run([sys.executable, "-m", "puncap.post", *arguments],
                                capture_output=True, text=True, env=environment, cwd=cwd, timeout=120)
        figures = parse_figures(result.stdout) if result.returncode == 0 else None
        return result.returncode, figures, result.stdout, result.stderr

    return run
