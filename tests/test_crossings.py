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
    assert crossings.parse_log(text, "offset_uv") == {"a": [1.5], "b": [0.25]}


def test_every_pair_of_an_array_is_kept():
    text = ("cell one\nvalue A 3052.29\ncell four\nvalue A 10836.3\nvalue B 10835.5\n"
            "ratio_error_pct = 0.0072\nratio_error_pct = 0.0144\nratio_error_pct = 0.0215\n")
    assert crossings.parse_log(text, "ratio_error_pct") == {"four": [0.0072, 0.0144, 0.0215]}


@pytest.mark.parametrize("text", ["cell a\noffset_uv = \n", "cell a\noffset_uv = x1\n",
                                  "cell a\noffset_uv = nan\n", "offset_uv = 1.0\n", ""])
def test_garbled_or_missing_figures_fail(text):
    with pytest.raises(crossings.StudyError):
        crossings.parse_log(text, "offset_uv")


@pytest.mark.parametrize("values", [{"a": [49.0], "b": [51.0]}, {"a": [51.0], "b": [49.0]},
                                    {"a": [49.0, 51.0]}, {"a": [51.0, 49.0]}])
def test_worst_of_a_max_row_is_the_greatest(values):
    assert crossings.worst(MAX_ROW, values)[1] == 51.0


@pytest.mark.parametrize("values", [{"a": [0.95], "b": [0.89]}, {"a": [0.89], "b": [0.95]},
                                    {"a": [0.95, 0.89]}, {"a": [0.89, 0.95]}])
def test_worst_of_a_min_row_is_the_least(values):
    assert crossings.worst(MIN_ROW, values)[1] == 0.89


def test_worst_names_its_cell():
    assert crossings.worst(MAX_ROW, {"a": [49.0], "b": [51.0, 1.0]}) == ("b", 51.0)
    assert crossings.worst(MIN_ROW, {"a": [0.95, 0.89], "b": [0.9]}) == ("a", 0.89)


def test_one_value_past_the_limit_is_a_miss():
    crossing = ("case", "tt", 1.8, 27)
    rows = {"resistor_ratio": {"name": "resistor_ratio", "max": 0.1, "unit": "%"}}
    inside = crossings.table([(crossing, "resistor", {"a": [0.1, 0.05]})], rows)
    past = crossings.table([(crossing, "resistor", {"a": [0.05, 0.1001]})], rows)
    assert inside.splitlines()[-1].endswith("| met |")
    assert past.splitlines()[-1].endswith("| missed |")
    assert "| 0.1001 % |" in past


def test_printed_counts_match_the_sweep():
    from rislay import sweep
    cells = sweep.load(ROOT / "cells" / "sweep.toml")
    counts = crossings.expected(cells, "resistor")
    assert counts["res_xhigh_w0p69_r4"] == 6
    assert counts["res_xhigh_cmfb"] == 1
    assert "res_xhigh_min" not in counts
    assert set(crossings.expected(cells, "route")) == {cell.name for cell in cells
                                                       if isinstance(cell, sweep.ShieldedRoute)}


@pytest.mark.parametrize("values", [{"four": [0.1] * 5, "two": [0.1]}, {"four": [0.1] * 7, "two": [0.1]},
                                    {"four": [0.1] * 6}, {"four": [0.1] * 6, "two": [0.1], "one": [0.1]}])
def test_a_missing_or_extra_figure_fails(values):
    with pytest.raises(crossings.StudyError, match="expected"):
        crossings.check_counts(values, {"four": 6, "two": 1}, "resistor")


def test_resistor_values_are_read_by_letter():
    text = "cell one\nvalue A 3052.29\ncell two\nvalue A 680792\nvalue B 680794\nratio_error_pct = 0.0003\n"
    assert crossings.parse_values(text) == {"one": {"A": 3052.29}, "two": {"A": 680792.0, "B": 680794.0}}


@pytest.mark.parametrize("text", ["cell a\nvalue A\n", "cell a\nvalue E 10\n", "cell a\nvalue A ten\n",
                                  "value A 10\n", "cell a\nvalue A 10\nvalue A 11\n", "cell a\n"])
def test_garbled_or_missing_values_fail(text):
    with pytest.raises(crossings.StudyError):
        crossings.parse_values(text)


def test_value_table_without_resistor_a_fails():
    values = [(("tt", 1.8, 27), {"one": {"A": 3052.29}}), (("ss", 1.6, -20), {"one": {"B": 3052.29}})]
    with pytest.raises(crossings.StudyError, match="resistor A of one"):
        crossings.value_table(values)


def test_values_are_shown_in_their_unit():
    assert crossings.ohms(800421) == "800.4 kohm"
    assert crossings.ohms(1.031e6) == "1.031 Mohm"
    assert crossings.ohms(950.0) == "950 ohm"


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
    used = [corner for _, corner, _, _ in crossings.CROSSINGS]
    assert used[:2] == ["ss_passives_low", "ff_passives_high"]
    assert {"resistor", "route"} <= set(crossings.FIGURES)


def test_headroom_is_read_cell_by_cell():
    text = "cell a\nheadroom vds_mirror 0.25 vds_cascode 0.6\ncell b\nheadroom vds_mirror 0.3 vds_cascode 0.5\n"
    assert crossings.parse_headroom(text) == {"a": (0.25, 0.6), "b": (0.3, 0.5)}


@pytest.mark.parametrize("text", ["cell a\nheadroom vds_mirror 0.25\n",
                                  "cell a\nheadroom vds_mirror x vds_cascode 0.5\n",
                                  "headroom vds_mirror 0.2 vds_cascode 0.5\n", "cell a\n",
                                  "cell a\nheadroom vds_mirror 0.2 vds_cascode 0.5\n"
                                  "headroom vds_mirror 0.3 vds_cascode 0.5\n"])
def test_garbled_or_missing_headroom_fails(text):
    with pytest.raises(crossings.StudyError):
        crossings.parse_headroom(text)


@pytest.mark.parametrize("values", [{"a": (0.2, 0.6), "b": (0.3, 0.5)},
                                    {"b": (0.2, 0.6), "a": (0.3, 0.5)}])
def test_least_headroom_in_either_order(values):
    assert crossings.least(values, 0)[1][0] == 0.2
    assert crossings.least(values, 1)[1][1] == 0.5
