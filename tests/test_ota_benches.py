import importlib.util
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, bare, export, halved_diode, need, simulate, stand_in

spec = importlib.util.spec_from_file_location("check", ROOT / "design" / "ota_fc" / "check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

summary_spec = importlib.util.spec_from_file_location("noise_summary", ROOT / "benches" / "noise_summary.py")
summary = importlib.util.module_from_spec(summary_spec)
summary_spec.loader.exec_module(summary)

SIZES = check.load_sizes(ROOT / "design" / "ota_fc" / "sizes.toml")
AC = ["gain_db", "gbw_mhz", "phase_at_gbw_deg", "gain_frequency_product_mhz"]
LOOP = ["pm_dm_deg", "dm_ugf_mhz", "pm_cm_deg", "cm_ugf_mhz"]

pytestmark = pytest.mark.ota_bench


# the stand-in's loop gains in closed form: gm Zo / (1 + s/p2) and gc Zo / (1 + s/p3)

def crossing(gain, low=1e3, high=1e9):
    frequency = np.logspace(math.log10(low), math.log10(high), 200001)
    value = gain(2j * math.pi * frequency)
    index = np.argmax(np.abs(value) < 1)
    return frequency[index], value[index]


def output(s, ro=100e6, load=2e-12):
    return ro / (1 + s * ro * load)


def differential(s, gm=100e-6, p2=15e6):
    return gm * output(s) / (1 + s / (2 * math.pi * p2))


def common_mode(s, gc=20e-6, p3=2e6):
    return gc * output(s) / (1 + s / (2 * math.pi * p3))


def margin(value):
    return 180 + math.degrees(np.angle(value))


def test_ac_on_the_stand_in(tmp_path):
    found = check.figures(bare(tmp_path, stand_in(), "ac.sp"), AC)
    unity, value = crossing(differential)
    print(f"stand-in: {found}, by hand {unity / 1e6:.4f} MHz")
    assert found["gain_db"] == pytest.approx(80, abs=0.01)
    assert found["gbw_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert found["phase_at_gbw_deg"] == pytest.approx(margin(value) - 180, abs=0.5)
    assert found["gain_frequency_product_mhz"] == pytest.approx(100e-6 / (2 * math.pi * 2e-12) / 1e6, rel=0.02)


def test_ac_prints_0_where_the_gain_never_reaches_0_db(tmp_path):
    found = check.figures(bare(tmp_path, stand_in(gm="5n"), "ac.sp"), AC)
    assert found["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert found["gbw_mhz"] == 0 and found["gain_frequency_product_mhz"] == 0


def test_loop_on_the_stand_in(tmp_path):
    found = check.figures(bare(tmp_path, stand_in(), "loop.sp"), LOOP)
    dm, dm_value = crossing(differential)
    cm, cm_value = crossing(common_mode)
    print(f"stand-in: {found}; by hand {margin(dm_value):.2f} and {margin(cm_value):.2f} deg")
    assert found["pm_dm_deg"] == pytest.approx(margin(dm_value), abs=0.3)
    assert found["pm_cm_deg"] == pytest.approx(margin(cm_value), abs=0.3)
    assert found["dm_ugf_mhz"] == pytest.approx(dm / 1e6, rel=0.005)
    assert found["cm_ugf_mhz"] == pytest.approx(cm / 1e6, rel=0.005)


def test_loop_modes_follow_their_own_loops(tmp_path):
    # a slower common-mode pole must lower pm_cm alone
    found = check.figures(bare(tmp_path, stand_in(p3="500k"), "loop.sp"), LOOP)
    _, cm_value = crossing(lambda s: common_mode(s, p3=500e3))
    _, dm_value = crossing(differential)
    assert found["pm_cm_deg"] == pytest.approx(margin(cm_value), abs=0.3)
    assert found["pm_dm_deg"] == pytest.approx(margin(dm_value), abs=0.3)


def test_loop_prints_0_where_the_loop_gain_never_reaches_1(tmp_path):
    found = check.figures(bare(tmp_path, stand_in(gm="5n", gc="5n"), "loop.sp"), LOOP)
    assert found == {name: 0 for name in LOOP}


def test_supply_counts_the_reference_once(tmp_path):
    found = check.figures(bare(tmp_path, stand_in(), "supply.sp"), ["vdd_current_ua", "iref_current_ua", "idd_ua"])
    assert found["vdd_current_ua"] == pytest.approx(10.0, rel=1e-4)
    assert found["iref_current_ua"] == pytest.approx(0.5, rel=1e-4)
    assert found["idd_ua"] == pytest.approx(10.5, rel=1e-4)


def test_noise_on_the_stand_in_against_the_resistor_by_hand(tmp_path):
    # 1 Mohm at the input, referred through (Cin + Cf) / Cin, over 200 Hz to 10 kHz
    log = simulate(tmp_path, stand_in(), "noise.sp", "tt", 27, 1.8)
    found = check.figures(log, ["vn_in_uvrms"])["vn_in_uvrms"]
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e6)
    hand = density * math.sqrt(10e3 - 200) * (20.2 / 20) * 1e6
    print(f"stand-in noise {found:.4f} uVrms, by hand {hand:.4f} uVrms")
    assert found == pytest.approx(hand, rel=0.01)


# the noise bench's device summary

CONTRIBUTIONS = """\
inoise_total = 4.582576e-06
inoise_total.m.x1.xminp[1].msky130_fd_pr__pfet_01v8_lvt = 3.000000e-06
inoise_total.m.x1.xminp[1].msky130_fd_pr__pfet_01v8_lvt.id = 2.000000e-06
inoise_total.m.x1.xmsinkp[1].msky130_fd_pr__nfet_01v8 = 2.000000e-06
inoise_total.m.x1.xmsinkp[2].msky130_fd_pr__nfet_01v8 = 2.000000e-06
inoise_total.m.xpra1.msky130_fd_pr__pfet_01v8 = 2.000000e-06
onoise_total = 5.000000e-04
"""


def test_noise_summary_groups_instances_by_device():
    devices, total = summary.read(CONTRIBUTIONS)
    assert total == 4.582576e-6
    assert devices["MINP"] == (1, pytest.approx(9e-12))
    assert devices["MSINKP"] == (2, pytest.approx(8e-12))
    assert devices["bench PRA1"] == (1, pytest.approx(4e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_noise_summary_lists_the_largest_first_in_either_order(order):
    lines = CONTRIBUTIONS.splitlines()
    text = "\n".join(lines[:1] + lines[1:6][::order] + lines[6:])
    rows = summary.table(*summary.read(text)).splitlines()
    assert rows[2].split()[0] == "MINP" and rows[3].split()[0] == "MSINKP"


@pytest.mark.parametrize("text, words", [
    (CONTRIBUTIONS.replace("inoise_total = 4.582576e-06\n", ""), "no inoise_total"),
    (CONTRIBUTIONS.replace("= 3.000000e-06", "= x"), "unparsed number"),
    (CONTRIBUTIONS + "garbage\n", "unparsed line"),
    (CONTRIBUTIONS.replace("inoise_total = 4.582576e-06", "inoise_total = 4.7e-06"), "add up"),
    ("inoise_total = 1e-6\n", "no device contributions"),
    (CONTRIBUTIONS.replace("= 2.000000e-06\ninoise_total.m.x1.xmsinkp[2]", "= nan\ninoise_total.m.x1.xmsinkp[2]"),
     "not a noise figure"),
])
def test_garbled_contributions_fail(text, words):
    with pytest.raises(summary.SummaryError, match=words):
        summary.read(text)


def test_noise_summary_without_its_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_summary.py")], cwd=tmp_path,
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1 and "contributions.txt" in result.stderr


def test_figures_reading():
    assert check.figures("a = 1\nb = -2.5e-3\n", ["a", "b"]) == {"a": 1, "b": -2.5e-3}
    for text, words in [("a = 1\n", "0 lines of b"), ("a = 1\na = 2\nb = 1\n", "2 lines of a"),
                        ("a = x\nb = 1\n", "unparsed number")]:
        with pytest.raises(check.CheckError, match=words):
            check.figures(text, ["a", "b"])


# the OTA itself at tt, 1.8 V, 27 C, against second simulations and hand values

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return export(tmp_path_factory.mktemp("export"), simulation=True)


@pytest.fixture(scope="module")
def loop_tt(netlist, tmp_path_factory):
    return check.figures(simulate(tmp_path_factory.mktemp("loop"), netlist, "loop.sp", "tt", 27, 1.8), LOOP)


def test_gbw_crossing_against_the_gain_frequency_product(netlist, tmp_path):
    found = check.figures(simulate(tmp_path, netlist, "ac.sp", "tt", 27, 1.8), AC)
    excess = -90 - found["phase_at_gbw_deg"]
    second = found["gbw_mhz"] / math.tan(math.radians(excess))
    print(f"tt: {found}; {excess:.1f} deg beyond 90 deg at the crossing, as one pole at "
          f"{second / found['gbw_mhz']:.2f} GBW")
    # the phase holds the pole order and sense; the 15% holds whether or not the poles
    # beyond the first sit above 3 GBW
    assert 0 < excess < 45
    assert found["gbw_mhz"] == pytest.approx(found["gain_frequency_product_mhz"], rel=0.15)


def cm_hand(netlist, folder):
    """2 g0 (gm_top / G_cmfb) / (2 pi 2 pF) from the op point, in MHz."""
    shown = check.parse_show(simulate(folder, netlist, CASES / "cm_hand.sp", "tt", 27, 1.8), ("gm", "gmbs", "gds"))

    def total(name, key):
        count, values = shown[name]
        return count * values[key]

    ohms = SIZES["resistor"][0]["ohms"]
    pairs = 0
    for side, vcm_side in (("MS1A", "MS1B"), ("MS2A", "MS2B")):
        source = total(side, "gm") + total(side, "gmbs")
        other = total(vcm_side, "gm") + total(vcm_side, "gmbs")
        pairs += (total(side, "gm") / source) / (ohms + 1 / source + 1 / other)
    node = total("MDIO", "gm") + total("MDIO", "gds") + total("MFIX", "gds")
    return pairs * total("MTOPP", "gm") / node / (2 * math.pi * 2e-12) / 1e6


def test_cm_unity_gain_frequency_against_the_hand_value(netlist, loop_tt, tmp_path):
    hand = cm_hand(netlist, tmp_path)
    print(f"tt: CM unity-gain frequency {loop_tt['cm_ugf_mhz']:.4f} MHz, by hand {hand:.4f} MHz")
    assert loop_tt["cm_ugf_mhz"] == pytest.approx(hand, rel=0.30)


def overshoot(phase_margin):
    """Step overshoot in % of the second-order loop with this phase margin (deg)."""
    def margin_of(zeta):
        return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))

    low, high = 0.01, 1.0
    if phase_margin >= margin_of(high):
        return 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if margin_of(middle) < phase_margin else (low, middle)
    zeta = (low + high) / 2
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def test_second_order_overshoot_by_hand():
    assert overshoot(45) == pytest.approx(23.3, abs=0.5)
    assert overshoot(60) == pytest.approx(8.8, abs=0.5)
    assert overshoot(80) == 0


def test_cm_step_overshoot_agrees_with_pm_cm(netlist, loop_tt, tmp_path):
    found = check.figures(simulate(tmp_path, netlist, CASES / "cm_step.sp", "tt", 27, 1.8),
                          ["cm_step_mv", "overshoot_pct"])
    expected = overshoot(loop_tt["pm_cm_deg"])
    print(f"tt: CM step {found['cm_step_mv']:.3f} mV with {found['overshoot_pct']:.2f} % overshoot; "
          f"pm_cm {loop_tt['pm_cm_deg']:.2f} deg gives {expected:.2f} % for two poles")
    assert found["cm_step_mv"] == pytest.approx(5, rel=0.05)
    assert found["overshoot_pct"] == pytest.approx(expected, abs=3)


@pytest.fixture(scope="module")
def halved_loop_tt(netlist, tmp_path_factory):
    # On the netlist with junction geometry the halved copy settles from the outputs alone
    # on a false point with CMFB at -0.74 V and both outputs at VDD, so the inner nets
    # start from the sizing script's operating point of tt, 1.8 V, as in the rejection bench.
    folder = tmp_path_factory.mktemp("halved")
    nodes = next(point["nodes"] for point in SIZES["op"] if point["vdd"] == 1.8)
    start = ".nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(pinp)={vdd/2} v(pinn)={vdd/2}"
    inner = start + (f"\n.nodeset v(x1.cmfb)={nodes['CMFB']:.3f} v(x1.cmo)={nodes['CMO']:.3f} "
                     f"v(x1.tail)={nodes['TAIL']:.3f}")
    return check.figures(simulate(folder, halved_diode(netlist), "loop.sp", "tt", 27, 1.8, [(start, inner)]),
                         LOOP)


def test_halved_cmfb_diode_moves_pm_cm_by_2_degrees(loop_tt, halved_loop_tt):
    print(f"tt: {loop_tt}, with the CMFB diode halved {halved_loop_tt}")
    assert abs(halved_loop_tt["pm_cm_deg"] - loop_tt["pm_cm_deg"]) > 2


def test_halved_cmfb_diode_moves_pm_cm_alone(loop_tt, halved_loop_tt):
    # pm_dm stays within its numerical spread of about 0.002 deg
    print(f"tt: {loop_tt}, with the CMFB diode halved {halved_loop_tt}")
    assert abs(halved_loop_tt["pm_cm_deg"] - loop_tt["pm_cm_deg"]) > 0.5
    assert abs(halved_loop_tt["cm_ugf_mhz"] / loop_tt["cm_ugf_mhz"] - 1) > 0.02
    assert halved_loop_tt["pm_dm_deg"] == pytest.approx(loop_tt["pm_dm_deg"], abs=0.05)


def test_noise_against_the_sizing_budget(netlist, tmp_path):
    found = check.figures(simulate(tmp_path, netlist, "noise.sp", "tt", 27, 1.8), ["vn_in_uvrms"])
    budget = SIZES["summary"]["noise_uvrms"]
    print(f"tt: {found['vn_in_uvrms']:.3f} uVrms against {budget:.3f} uVrms from size.py")
    assert found["vn_in_uvrms"] == pytest.approx(budget, rel=0.20)


# the mc bench's swing and pass

MC = ["offset_mv", "cm_error_mv", "swing_vpp", "cm_at_high_end_mv", "cm_at_low_end_mv", "balance_gain_db", "pass"]


def bare_mc(folder, netlist_text):
    return check.figures(bare(folder, netlist_text, "mc.sp", vdd=1.6), MC)


@pytest.mark.parametrize("values, passes, swing", [
    ({"vos": "4.9e-3"}, 1, 1.8),
    ({"vos": "-4.9e-3"}, 1, 1.8),
    ({"vos": "5.1e-3"}, 0, 1.8),
    ({"vos": "-5.1e-3"}, 0, 1.8),
    ({"cmo": "0.049"}, 1, 1.8),
    ({"cmo": "-0.051"}, 0, 0),
    # the common mode leaves 50 mV just after the 20 mV step that ends at 0.52 or 0.48 V
    ({"cmq": "0.18"}, 1, 1.04),
    ({"cmq": "0.21"}, 0, 0.96),
])
def test_mc_pass_just_inside_and_past_each_limit(tmp_path, values, passes, swing):
    found = bare_mc(tmp_path, stand_in(**values))
    print(f"stand-in {values}: {found}")
    assert found["pass"] == passes
    assert found["swing_vpp"] == pytest.approx(swing, abs=0.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_mc_swing_ends_on_each_side_in_either_order(tmp_path, sign):
    # cm = cml vod + cmq vod^2 leaves 50 mV at 0.30 V on one side and 0.99 V on the other
    found = bare_mc(tmp_path, stand_in(cml=f"{0.08 * sign}", cmq="0.1"))
    ends = sorted([found["cm_at_high_end_mv"], found["cm_at_low_end_mv"]])
    follow = 1e4 / (1 + 1e4)
    near, far = 0.40 * follow, 0.90 * follow
    assert found["swing_vpp"] == pytest.approx(near + far, abs=0.001)
    assert ends == [pytest.approx(1000 * (0.1 * far ** 2 - 0.08 * far), abs=0.1),
                    pytest.approx(1000 * (0.1 * near ** 2 + 0.08 * near), abs=0.1)]
    assert (found["cm_at_high_end_mv"] > found["cm_at_low_end_mv"]) == (sign > 0)


def patched_export(folder, patch):
    """The export of a copy of the schematic with a patch of tests/faults applied."""
    need("patch")
    (folder / "tree" / "xschem").mkdir(parents=True)
    shutil.copy(ROOT / "xschem" / "ota_fc.sch", folder / "tree" / "xschem")
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)],
                            cwd=folder / "tree", capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return export(folder / "export", folder / "tree" / "xschem" / "ota_fc.sch", simulation=True)


def test_mc_fails_the_copy_whose_cmfb_range_is_cut(tmp_path):
    found = check.figures(simulate(tmp_path / "run", patched_export(tmp_path, "cmfb_cut.patch"), "mc.sp",
                                   "tt", 27, 1.6), MC)
    print(f"tt, 1.6 V, RCMFB1 shorted: {found}")
    assert found["pass"] == 0 and found["swing_vpp"] < 1.0


@pytest.fixture(scope="module")
def mc_tt(netlist, tmp_path_factory):
    return check.figures(simulate(tmp_path_factory.mktemp("mc"), netlist, "mc.sp", "tt", 27, 1.6), MC)


def test_mc_gain_at_balance_against_the_ac_bench(netlist, mc_tt, tmp_path):
    ac = check.figures(simulate(tmp_path, netlist, "ac.sp", "tt", 27, 1.6), AC)
    print(f"tt, 1.6 V: {mc_tt['balance_gain_db']:.3f} dB at balance, ac.gain_db {ac['gain_db']:.3f} dB")
    assert mc_tt["pass"] == 1
    assert mc_tt["balance_gain_db"] == pytest.approx(ac["gain_db"], abs=1)


@pytest.mark.xfail(reason="miss: the swing ends at the deck's 0.9 V ramp (1.8 Vpp) or where the output CM "
                          "leaves 50 mV, about 0.4 Vpp inside the output range of the op point", strict=False)
def test_mc_swing_against_the_output_range_of_the_op_point(netlist, mc_tt, tmp_path):
    margins, _ = check.parse_op(simulate(tmp_path, netlist, "op.sp", "tt", 27, 1.6))
    # each output can move by the least cascode margin either way, the pair in antiphase
    reach = min(margins[name][0] for name in ("MCASP", "MCASN", "MTCP", "MTCN"))
    print(f"tt, 1.6 V: swing {mc_tt['swing_vpp']:.3f} Vpp, output range of the op point {4 * reach:.3f} Vpp")
    assert mc_tt["swing_vpp"] == pytest.approx(4 * reach, abs=0.1)
