import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("op_probe", ROOT / "scripts" / "op_probe.py")
op_probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op_probe)

LIVE = {"out_cm_mv": 3.0, "offset_mv": 0.1, "vbp": 0.59, "vcn": 0.78, "iref_pin": 0.65, "cmfb": 0.76,
        "tail": 1.12}


def log(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("notes, path", [
    ("", "Newton"),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "gmin stepping"),
    ("Warning: True gmin stepping failed\nNote: Source stepping completed\n", "source stepping"),
    ("Note: Source stepping completed\nNote: Transient op finished successfully\n", "transient op"),
    ("Error: 2.1e+212, 2 out of range for ^\n", "void: resistor model overflow"),
    ("Error: The operating point could not be simulated successfully.\n",
     "void: Error: The operating point could not be simulated successfully."),
])
def test_the_way_to_the_operating_point(notes, path):
    assert op_probe.path(notes + log(LIVE)) == path


@pytest.mark.parametrize("changes, state", [
    ({}, "live"),
    ({"out_cm_mv": 50.0}, "live"),
    ({"out_cm_mv": -50.0}, "live"),
    ({"out_cm_mv": 51.0}, "other"),
    ({"out_cm_mv": -51.0}, "other"),
    ({"vbp": 1.51}, "other"),
    ({"out_cm_mv": 700.0}, "outputs at VDD"),
    ({"out_cm_mv": 699.0}, "other"),
    ({"out_cm_mv": -700.0, "vbp": 1.5}, "dead bias, outputs at VSS"),
    ({"out_cm_mv": -700.0, "vbp": 1.49}, "other"),
])
def test_states_just_either_side_of_their_limits(changes, state):
    assert op_probe.state(dict(LIVE, **changes), 1.6) == state


@pytest.mark.parametrize("text, words", [
    (log({name: value for name, value in LIVE.items() if name != "vbp"}), "0 lines of vbp"),
    (log(LIVE) + "vbp = 0.6\n", "2 lines of vbp"),
    (log(dict(LIVE, vcn="x")), "unparsed vcn"),
])
def test_garbled_probe_log_fails(text, words):
    with pytest.raises(op_probe.ProbeError, match=words):
        op_probe.figures(text)


def test_outcomes_are_counted_most_first():
    results = [("gmin stepping", "live", {}), ("void: resistor model overflow", None, None),
               ("gmin stepping", "live", {})]
    assert op_probe.tally(results) == "2 live, by gmin stepping, 1 void: resistor model overflow"
    assert op_probe.tally(list(reversed(results))) == op_probe.tally(results)
