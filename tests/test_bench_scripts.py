# ==============================================================================
# test_bench_scripts.py   every script that signoff or make runs compiles
# ==============================================================================
import py_compile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = sorted([*ROOT.glob("benches/*.py"), *ROOT.glob("scripts/*.py"), *ROOT.glob("doc/*.py"),
                  *ROOT.glob("layout/*.py")])


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: str(path.relative_to(ROOT)))
def test_script_compiles(script):
    py_compile.compile(str(script), doraise=True)


def test_scripts_are_found():
    assert any(path.name == "whole_run.py" for path in SCRIPTS)
