import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

MAX_ROW = {"name": "pair_offset", "max": 50}
MIN_ROW = {"name": "route_shielding", "min": 0.9}


def test_log_is_read_cell_by_cell():
    text = "noise\ncell a\noffset_uv = 1.5\ncell b\noffset_uv = 0.25\n"
    assert crossings.parse_log(text, "offset_uv") == {"a": 1.5, "b": 0.25}


@pytest.mark.parametrize("text", ["cell a\noffset_uv = \n", "cell a\noffset_uv = x1\n",
                                  "offset_uv = 1.0\n", ""])
def test_garbled_or_missing_figures_fail(text):
    with pytest.raises(crossings.StudyError):
        crossings.parse_log(text, "offset_uv")


@pytest.mark.parametrize("values", [{"a": 49.0, "b": 51.0}, {"a": 51.0, "b": 49.0}])
def test_worst_of_a_max_row_is_the_greatest(values):
    assert crossings.worst(MAX_ROW, values)[1] == 51.0


@pytest.mark.parametrize("values", [{"a": 0.95, "b": 0.89}, {"a": 0.89, "b": 0.95}])
def test_worst_of_a_min_row_is_the_least(values):
    assert crossings.worst(MIN_ROW, values)[1] == 0.89


def test_limits_just_past_fail():
    assert crossings.meets(MAX_ROW, 50.0)
    assert not crossings.meets(MAX_ROW, 50.001)
    assert crossings.meets(MIN_ROW, 0.9)
    assert not crossings.meets(MIN_ROW, 0.8999)


def test_no_values_fail():
    with pytest.raises(crossings.StudyError):
        crossings.worst(MAX_ROW, {})


def test_study_configuration_adds_the_passive_corners():
    import tomllib
    configuration = tomllib.loads((ROOT / "signoff" / "crossings.toml").read_text())
    corners = {corner["name"]: corner for corner in configuration["corner"]}
    assert corners["ss_passives_low"]["process"] == "ss"
    assert corners["ss_passives_low"]["res"] == corners["ss_passives_low"]["cap"] == "low"
    assert corners["ff_passives_high"]["res"] == corners["ff_passives_high"]["cap"] == "high"
    used = {corner for _, corner, _, _ in crossings.CROSSINGS}
    assert {"ss_passives_low", "ff_passives_high"} <= used


def test_headroom_is_read_cell_by_cell():
    text = "cell a\nheadroom vds_mirror 0.25 vds_cascode 0.6\ncell b\nheadroom vds_mirror 0.3 vds_cascode 0.5\n"
    assert crossings.parse_headroom(text) == {"a": (0.25, 0.6), "b": (0.3, 0.5)}


@pytest.mark.parametrize("text", ["cell a\nheadroom vds_mirror 0.25\n",
                                  "cell a\nheadroom vds_mirror x vds_cascode 0.5\n",
                                  "headroom vds_mirror 0.2 vds_cascode 0.5\n", "cell a\n"])
def test_garbled_or_missing_headroom_fails(text):
    with pytest.raises(crossings.StudyError):
        crossings.parse_headroom(text)


@pytest.mark.parametrize("values", [{"a": (0.2, 0.6), "b": (0.3, 0.5)},
                                    {"b": (0.2, 0.6), "a": (0.3, 0.5)}])
def test_least_headroom_in_either_order(values):
    assert crossings.least(values, 0)[1][0] == 0.2
    assert crossings.least(values, 1)[1][1] == 0.5
