"""scripts/lump_compare.py: the printed figures of both extractions read and paired."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from lump_compare import CompareError, pair, parse, report  # noqa: E402

PRINTED = """\
Extracted netlists; runs in build/x
ac tt temp=27.0 vdd=1.8: gain_db=73.663, gbw_mhz=2.304
row dc_gain, met: 73.6629 dB (at least 60) at tt temp=27.0 vdd=1.8
loop tt temp=27.0 vdd=1.8: pm_dm_deg=50.4557, pm_cm_deg=81.4871
"""


def test_printed_lines_read():
    assert parse(PRINTED, ["ac", "loop"]) == {
        "ac at tt temp=27.0 vdd=1.8": {"gain_db": 73.663, "gbw_mhz": 2.304},
        "loop at tt temp=27.0 vdd=1.8": {"pm_dm_deg": 50.4557, "pm_cm_deg": 81.4871}}


def test_two_points_of_one_bench_kept_apart():
    text = ("powerup tt ramp=10u temp=27.0 vdd=1.8: cm_error_mv=3.3\n"
            "powerup tt ramp=200u temp=27.0 vdd=1.8: cm_error_mv=2.1\n")
    found = parse(text, ["powerup"])
    assert found == {"powerup at tt ramp=10u temp=27.0 vdd=1.8": {"cm_error_mv": 3.3},
                     "powerup at tt ramp=200u temp=27.0 vdd=1.8": {"cm_error_mv": 2.1}}


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("gbw_mhz=2.304", "gbw_mhz=nan"), "not finite"),
    (PRINTED.replace("gbw_mhz=2.304", "gbw_mhz="), "no number"),
    (PRINTED.replace("gbw_mhz=2.304", "gbw_mhz 2.304"), "no name=value"),
    (PRINTED.replace("loop tt", "lop tt"), "no figures printed for loop"),
    (PRINTED + "ac tt temp=27.0 vdd=1.8: gain_db=1\n", "twice"),
    ("", "no figures printed"),
])
def test_garbled_or_missing_output_fails(text, message):
    with pytest.raises(CompareError, match=message):
        parse(text, ["ac", "loop"])


def test_pairs_in_either_order_of_size():
    rows = pair({"ac": {"gbw_mhz": 2.0, "zero": 0.0}}, {"ac": {"gbw_mhz": 2.5, "zero": 0.0}})
    assert rows[0] == ("ac", "gbw_mhz", 2.0, 2.5, pytest.approx(25.0))
    back = pair({"ac": {"gbw_mhz": 2.5}}, {"ac": {"gbw_mhz": 2.0}})
    assert back[0][4] == pytest.approx(-20.0)
    assert rows[1][4] is None
    assert "both 0" in report(rows, {"full": 1, "lumped": 1}, "abc")
    negative = pair({"ac": {"offset": -2.0}}, {"ac": {"offset": -1.0}})
    assert negative[0][4] == pytest.approx(50.0)


@pytest.mark.parametrize("full, lumped, message", [
    ({"ac": {"a": 1.0}}, {}, "full extraction only"),
    ({}, {"ac": {"a": 1.0}}, "lumped extraction only"),
    ({"ac": {"a": 1.0}}, {"ac": {"a": 1.0, "b": 2.0}}, "ac.b is printed on the lumped"),
    ({"ac": {"a": 1.0, "b": 2.0}}, {"ac": {"a": 1.0}}, "ac.b is printed on the full"),
])
def test_one_sided_figures_fail(full, lumped, message):
    with pytest.raises(CompareError, match=message):
        pair(full, lumped)


def test_a_voided_run_is_shown_not_compared():
    text = PRINTED + ("supply tt temp=27.0 vdd=1.8: ngspice: Error: -1.5e+156, 2 out of range for ^; "
                      "see build/x/run.log\n")
    full = parse(text, ["ac", "loop", "supply"])
    lumped = parse(text.replace("supply tt temp=27.0 vdd=1.8: ngspice: Error: -1.5e+156, 2 out of range for ^; "
                                "see build/x/run.log", "supply tt temp=27.0 vdd=1.8: idd_ua=11.25"),
                   ["ac", "loop", "supply"])
    rows = pair(full, lumped)
    void = [row for row in rows if row[0].startswith("supply")]
    assert void == [("supply at tt temp=27.0 vdd=1.8", "no value",
                     "ngspice: Error: -1.5e+156, 2 out of range for ^", "valued", None)]
    assert "no value on a side" in report(rows, {"full": 1, "lumped": 1}, "abc")
