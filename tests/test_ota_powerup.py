import importlib.util

import pytest

from conftest import ROOT, export, simulate, stand_in

spec = importlib.util.spec_from_file_location("check", ROOT / "design" / "ota_fc" / "check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)


def standin(**values):
    return stand_in("powerup_standin.spice", **values)


def powerup(tmp_path, netlist, plants=(), vdd=1.8, corner="tt", temp=27):
    return check.parse_powerup(simulate(tmp_path, netlist, "powerup.sp", corner, temp, vdd, plants=plants))


# the measurement, on the stand-in

@pytest.mark.parametrize("final, error, settle", [
    (0.049, 49.0, 50 + 100 * 0.35 / 0.351),
    (0.051, 51.0, 210.0),
    (-0.049, 49.0, None),
])
def test_error_just_either_side_of_the_limit(tmp_path, final, error, settle):
    values = dict(efinal=final) if final > 0 else dict(efinal=final, e1=-0.4)
    figures = powerup(tmp_path, standin(**values))
    assert figures["cm_error_mv"] == pytest.approx(error, abs=0.01)
    assert figures["cm_offset_mv"] == pytest.approx(1000 * final, abs=0.01)
    # the last crossing of 50 mV, or the end of the run where the error stays outside
    expected = 50 + 100 * 0.35 / 0.351 if settle is None else settle
    assert figures["settle_us"] == pytest.approx(expected, abs=0.05)


def test_an_error_that_never_leaves_50_mv_settles_at_0(tmp_path):
    figures = powerup(tmp_path, standin(e1=0.02, efinal=0.01))
    assert figures["settle_us"] == 0
    assert figures["cm_error_mv"] == pytest.approx(10.0, abs=0.01)


def test_the_read_follows_the_ramp(tmp_path):
    # 200 us of ramp and 200 us of hold: the run ends at 400 us
    figures = powerup(tmp_path, standin(efinal=0.051), plants=[(".param ramp=10u", ".param ramp=200u")])
    assert figures["settle_us"] == pytest.approx(400.0, abs=0.05)


def test_supply_current_counts_vdd_and_iref(tmp_path):
    # 1.8 V on 180 kohm and the mirror's 0.5 uA into IREF
    figures = powerup(tmp_path, standin())
    assert figures["idd_ua"] == pytest.approx(10.0 + 0.5, abs=0.1)


def test_supply_current_is_the_mean_of_the_last_20_us(tmp_path):
    # 10 uA more from 200 us on: 20 of the 41 samples from 190 to 210 us carry it, where
    # the last sample alone would read the whole 10 uA
    figures = powerup(tmp_path, standin(istep="10u"))
    assert figures["idd_ua"] == pytest.approx(10.5 + 10 * 20 / 41, abs=0.1)


@pytest.mark.parametrize("text, words", [
    ("cm_offset_mv = 1\nsettle_us = 2\nidd_ua = 3\n", "0 lines of cm_error_mv"),
    ("cm_error_mv = 1\ncm_error_mv = 1\ncm_offset_mv = 1\nsettle_us = 2\nidd_ua = 3\n", "2 lines of cm_error_mv"),
    ("cm_error_mv = x\ncm_offset_mv = 1\nsettle_us = 2\nidd_ua = 3\n", "unparsed number"),
    ("cm_error_mv = nan\ncm_offset_mv = 1\nsettle_us = 2\nidd_ua = 3\n", "not a number"),
    ("", "0 lines"),
])
def test_garbled_powerup_log_fails(text, words):
    with pytest.raises(check.CheckError, match=words):
        check.parse_powerup(text)


# the cell

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return export(tmp_path_factory.mktemp("export"), simulation=True)


@pytest.mark.ota_bench
def test_powerup_at_tt(netlist, tmp_path):
    figures = powerup(tmp_path, netlist)
    print(f"power-up at tt, 27 C, 1.8 V, 10 us ramp: {figures['cm_error_mv']:.2f} mV at 210 us, within 50 mV "
          f"from {figures['settle_us']:.1f} us, {figures['idd_ua']:.2f} uA")
    assert figures["cm_error_mv"] <= 50


# a supply step once the cell runs, VCM held: up from 1.6 V and down from 1.98 V at 100 us,
# read 110 us later
STEPS = {"up": (1.6, 1.98), "down": (1.98, 1.6)}


@pytest.mark.ota_bench
@pytest.mark.parametrize("step", sorted(STEPS))
def test_a_supply_step_keeps_the_common_mode(netlist, tmp_path, step):
    before, after = STEPS[step]
    plants = [("vsupply vdd 0 pwl(0 0 {ramp} {vdd})", f"vsupply vdd 0 pwl(0 0 10u {before} 100u {before} 101u {after})"),
              ("vcm vcm 0 pwl(0 0 {ramp} {vdd/2})", "vcm vcm 0 pwl(0 0 10u 0.8)")]
    figures = powerup(tmp_path, netlist, plants=plants)
    print(f"supply step {step}, {before} to {after} V at 100 us, VCM 0.8 V: {figures['cm_error_mv']:.2f} mV at "
          f"210 us, within 50 mV from {figures['settle_us']:.1f} us, {figures['idd_ua']:.2f} uA")
    assert figures["cm_error_mv"] <= 50
    assert figures["settle_us"] < 210
