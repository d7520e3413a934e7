"""xres4v2's pull-up as PULLUP_H sets it, in the committed whole-pad library"""

import tomllib
from pathlib import Path

import pytest

from ampel.checks.sta_leakage import written_leakage, written_power
from ampel.liberty.reader import read_library
from ampel.pad import load_pad
from ampel.spec import leakage_bound

ROOT = Path(__file__).resolve().parent.parent
CASE = tomllib.loads((ROOT / "tests" / "cases" / "xres4v2_pullup_h_high.toml").read_text())


def report(step):
    print(f"PULLUP_H: {step}")


@pytest.fixture(scope="module")
def written():
    library = ROOT / "lib" / f"{CASE['cell']}_{CASE['corner']}.lib"
    return written_leakage(read_library(library), CASE["cell"])


@pytest.mark.parametrize("state", CASE["state"], ids=[state["name"] for state in CASE["state"]])
def test_state_written_within_the_bound(written, state):
    pad = load_pad(CASE["cell"])
    levels = {name: level for name, level in pad.full_levels(state["levels"]).items() if name in pad.logic_inputs}
    found = written_power(written, levels)
    bound = leakage_bound(CASE["cell"])
    report(f"{state['name']}: written {found:.10g} W, simulated {state['simulated_w']:.10g} W, bound {bound:.3g} W")
    assert abs(found - state["simulated_w"]) <= bound


def test_pullup_charged_only_with_pullup_h_low(written):
    report("the pull-up's 2.29 mW stands only where PULLUP_H is low")
    pad = load_pad(CASE["cell"])
    low, high = ({name: level for name, level in pad.full_levels(state["levels"]).items()
                  if name in pad.logic_inputs} for state in CASE["state"][::-1])
    assert written_power(written, low) > 2e-3 and written_power(written, high) < 1e-8
