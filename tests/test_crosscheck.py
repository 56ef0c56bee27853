import importlib.util
import math
import shutil

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("crosscheck", ROOT / "scripts" / "crosscheck.py")
crosscheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crosscheck)

RUNS = ROOT / "tests" / "fixtures" / "cace_run"
RUN = RUNS / "RUN_2026-12-23_08-00-00"


# tolerances, just inside and just outside, in both orders

@pytest.mark.parametrize("kind, first, second, agrees", [
    ("ratio", 100.0, 101.9, True), ("ratio", 100.0, 102.1, False),
    ("dB", 60.0, 60.49, True), ("dB", 60.0, 60.51, False),
    ("degrees", 50.0, 51.99, True), ("degrees", 50.0, 52.01, False),
])
def test_tolerance_edges_in_both_orders(kind, first, second, agrees):
    assert crosscheck.agree(kind, first, second) is agrees
    assert crosscheck.agree(kind, second, first) is agrees


def test_a_ratio_is_taken_against_the_smaller_figure():
    # 2% of 102 would pass 100 against 102.03; 2% of 100 does not
    assert not crosscheck.agree("ratio", 100.0, 102.03)
    assert crosscheck.difference("ratio", 102.0, 100.0) == pytest.approx(0.02)


@pytest.mark.parametrize("first, second", [(1.0, -1.0), (0.0, 0.0), (0.0, 1e-9), (math.nan, 1.0), (1.0, math.inf)])
def test_ratios_of_opposite_sign_zero_or_not_finite_never_agree(first, second):
    assert not crosscheck.agree("ratio", first, second)
    assert not crosscheck.agree("ratio", second, first)


def test_unknown_kind_fails():
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.agree("percent", 1.0, 1.0)


# CACE results

def test_cace_results_are_read():
    assert crosscheck.read_result(RUN, "open_loop", "gbw") == 3.146e6
    assert crosscheck.read_result(RUN, "rejection", "psrr") == 93.543


def test_conditions_are_read():
    conditions = crosscheck.read_conditions(RUN, "rejection")
    assert (conditions["corner"], conditions["seed"], conditions["vdd"]) == ("tt_mm", "7", "1.8")


def copy(tmp_path):
    run = tmp_path / RUN.name
    shutil.copytree(RUN, run)
    return run


@pytest.mark.parametrize("text, message", [
    ("run,gain_db,gbw\nrun_0,73.8,x\n", "unparsed"),
    ("run,gain_db,gbw\nrun_0,73.8,nan\n", "nan"),
    ("run,gain_db,gbw\nrun_0,73.8,3e6\nrun_1,73.8,3e6\n", "2 runs"),
    ("run,gain_db,gbw\n", "0 runs"),
    ("run,gain_db\nrun_0,73.8\n", "no column"),
    ("run,gain_db,gbw\nrun_0,73.8\n", "no column"),
])
def test_garbled_cace_results_fail(tmp_path, text, message):
    run = copy(tmp_path)
    (run / "parameters" / "open_loop" / "simulation_summary.csv").write_text(text)
    with pytest.raises(crosscheck.CrosscheckError, match=message):
        crosscheck.read_result(run, "open_loop", "gbw")


def test_a_parameter_that_cace_did_not_run_fails(tmp_path):
    run = copy(tmp_path)
    shutil.rmtree(run / "parameters" / "noise")
    with pytest.raises(crosscheck.CrosscheckError, match="no simulation summary"):
        crosscheck.read_result(run, "noise", "vn")


@pytest.mark.parametrize("text", ["corner: tt\ntemperature: '27'\n", "[", "just text\n"])
def test_missing_or_garbled_conditions_fail(tmp_path, text):
    run = copy(tmp_path)
    (run / "parameters" / "open_loop" / "run_0" / "conditions.yaml").write_text(text)
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.read_conditions(run, "open_loop")


def test_exactly_one_cace_run(tmp_path):
    assert crosscheck.run_folder(RUNS) == RUN
    with pytest.raises(crosscheck.CrosscheckError, match="0 CACE runs"):
        crosscheck.run_folder(tmp_path)
    copy(tmp_path)
    (tmp_path / "RUN_2026-12-23_09-00-00").mkdir()
    with pytest.raises(crosscheck.CrosscheckError, match="2 CACE runs"):
        crosscheck.run_folder(tmp_path)


# the comparison

GAIN = crosscheck.Pair("open_loop", "gain_db", 1, "ac", "gain_db", "dB", "dB")
GBW = crosscheck.Pair("open_loop", "gbw", 1e-6, "ac", "gbw_mhz", "ratio", "MHz")


def test_cace_values_are_scaled_to_the_bench_unit():
    rows = crosscheck.compare([GBW], {("open_loop", "gbw"): 3.146e6}, {("ac", "gbw_mhz"): 3.1457})
    pair, first, second, gap, agrees = rows[0]
    assert (first, second, agrees) == (pytest.approx(3.146), 3.1457, True)


def test_a_disagreement_is_reported_not_raised():
    rows = crosscheck.compare([GAIN, GBW], {("open_loop", "gain_db"): 73.8, ("open_loop", "gbw"): 3.2e6},
                              {("ac", "gain_db"): 73.0, ("ac", "gbw_mhz"): 3.2})
    assert [row[4] for row in rows] == [False, True]


@pytest.mark.parametrize("cace, bench", [({}, {("ac", "gain_db"): 73.0}), ({("open_loop", "gain_db"): 73.8}, {})])
def test_a_missing_figure_on_either_side_fails(cace, bench):
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.compare([GAIN], cace, bench)


def test_every_pair_names_a_bench_figure_that_its_deck_prints():
    for pair in crosscheck.PAIRS:
        assert f"echo {pair.figure} = " in (ROOT / "benches" / f"{pair.bench}.sp").read_text()


def test_the_deck_takes_cace_conditions():
    text = crosscheck.deck("rejection", {"corner": "tt_mm", "temperature": "27", "vdd": "1.8", "seed": "7"}, "/kit")
    assert "\n.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt_mm\n.temp 27\n.param vdd=1.8\n" \
           ".option seed=7\n.include ota_fc.spice\n" in text
    assert ".option seed" not in crosscheck.deck("ac", {"corner": "tt", "temperature": "27", "vdd": "1.8"}, "/kit")


def test_netlists_differing_in_a_device_line_are_not_the_same(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("** sch_path: /a\nXM1 a b c d nfet L=1 W=2\n")
    second.write_text("** sch_path: /b\nXM1 a b c d nfet L=1 W=2\n")
    assert crosscheck.same_netlist(first, second)
    second.write_text("** sch_path: /b\nXM1 a b c d nfet L=1 W=3\n")
    assert not crosscheck.same_netlist(first, second)


def test_main_fails_without_a_cace_run(tmp_path, capsys):
    assert crosscheck.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "0 CACE runs" in capsys.readouterr().err


# every pair's scale from CACE's base unit to the bench's unit, by the unit's prefix

UNIT_SCALES = {"dB": 1, "deg": 1, "MHz": 1e-6, "uVrms": 1e6, "uA": 1e6, "Vpp": 1, "%": 100}
FIGURE_UNITS = {"_db": "dB", "_deg": "deg", "_mhz": "MHz", "_uvrms": "uVrms", "_ua": "uA", "_vpp": "Vpp", "_pct": "%"}


@pytest.mark.parametrize("pair", crosscheck.PAIRS, ids=lambda pair: f"{pair.parameter}.{pair.result}")
def test_every_scale_is_its_units_prefix(pair):
    suffix = next(suffix for suffix in FIGURE_UNITS if pair.figure.endswith(suffix))
    assert pair.unit == FIGURE_UNITS[suffix]
    assert pair.scale == UNIT_SCALES[pair.unit]



# the CACE swing testbench starts its inner nets where benches/mc.sp does

tb_spec = importlib.util.spec_from_file_location("testbenches", ROOT / "cace" / "testbenches.py")
testbenches = importlib.util.module_from_spec(tb_spec)
tb_spec.loader.exec_module(testbenches)


def test_the_swing_testbench_holds_the_nodesets_of_the_mc_deck():
    drawn = testbenches.texts()[testbenches.TEMPLATES / "ota_fc_swing.sch"]
    deck = [line for line in (ROOT / "benches" / "mc.sp").read_text().splitlines() if line.startswith(".nodeset v(x1.")]
    assert deck and all(line in drawn for line in deck)
    assert "INNER_NODESETS" not in "".join(testbenches.texts().values())
