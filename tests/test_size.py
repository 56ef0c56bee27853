import importlib.util
import math
import tomllib

import pytest

from conftest import ROOT
from rislay.device import Unit
from rislay.primitives.pair import Pair
from rislay.primitives.resistor import Resistor
from rislay.tech import SizeError

spec = importlib.util.spec_from_file_location("size", ROOT / "design" / "ota_fc" / "size.py")
size = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size)

TABLES = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def sized():
    design = size.size(size.TARGETS, TABLES)
    points, rows, errors = size.analyse(design)
    return design, points, rows, errors


def row(margin, device="MSINKP", corner="ff_hot"):
    return size.Row("input pair and sinks", device, "F", corner, 1.98, margin)


# the 50 mV headroom rows

def test_one_millivolt_short_fails():
    with pytest.raises(size.SizingError, match=r"MSINKP at F, ff_hot 1.98 V, 49.0 mV, 1.0 mV short"):
        size.check_headroom([row(0.010), row(-0.001)])


def test_one_millivolt_over_passes():
    size.check_headroom([row(0.010), row(0.001)])


def test_the_design_one_millivolt_either_side_of_its_worst_margin(sized, monkeypatch):
    design, points, rows, _ = sized
    # the output range rows hold against 0.3 and 1.3 V, not against the 50 mV
    least = size.worst([row for row in rows if not row.row.startswith("output range")])
    base = size.MARGIN + least.margin
    for shift, fails in ((0.001, True), (-0.001, False)):
        monkeypatch.setattr(size, "MARGIN", base + shift)
        again = size.headroom_rows(design, points)
        if fails:
            with pytest.raises(size.SizingError, match=f"{least.device} at {least.node}, {least.corner}"):
                size.check_headroom([row for row in again if not row.row.startswith("output range")])
        else:
            size.check_headroom(again)
    assert size.worst(rows).margin > 0


@pytest.mark.parametrize("margins", [(0.030, 0.002, 0.020), (0.020, 0.002, 0.030), (0.002, 0.030, 0.020)])
def test_worst_margin_in_any_order(margins):
    rows = [row(margin, device=f"M{index}") for index, margin in enumerate(margins)]
    assert size.worst(rows).margin == 0.002
    assert size.worst(rows).device == f"M{margins.index(0.002)}"


def test_no_rows_fail():
    with pytest.raises(size.SizingError):
        size.worst([])


# the 50 mV CM error

def test_cm_error_one_millivolt_over_fails():
    with pytest.raises(size.SizingError, match="51.0 mV from VCM at ss_cold 1.6 V"):
        size.check_cm({("tt", 1.8): 0.030, ("ss_cold", 1.6): 0.051})


def test_cm_error_one_millivolt_under_passes():
    size.check_cm({("tt", 1.8): 0.030, ("ss_cold", 1.6): 0.049})


def test_cm_error_of_either_sign_counts():
    with pytest.raises(size.SizingError):
        size.check_cm({("tt", 1.8): -0.051})


def test_no_cm_figures_fail():
    with pytest.raises(size.SizingError):
        size.check_cm({})


def test_the_design_meets_both_checks(sized):
    _, _, rows, errors = sized
    size.check_headroom(rows)
    size.check_cm(errors)
    assert set(errors) == {(corner, vdd) for corner in size.ALL_CORNERS for vdd in size.SUPPLIES}


# the CM loop against a hand calculation

def test_cm_loop_gain_by_hand(sized):
    design, points, _, _ = sized
    point = points[("tt", 1.8)]
    figures = point.figures
    # split pair: i = gm v / (2 + (gm + gmb) R) into the VCM-side drain, both pairs into the
    # diode, copied into each top by gm_top / gm_diode, which in weak inversion is the ratio
    # of their currents
    gm, gmb, resistance = figures["gm_sense"], figures["gmb_sense"], figures["resistance"]
    pair = gm / (2 + (gm + gmb) * resistance)
    ratio = design["MTOPP"].current / design["MDIO"].current
    hand = 2 * pair * ratio
    print(f"CM loop at tt, 1.8 V: {size.cm_loop_gain(point) * 1e6:.3f} uA/V by the script, "
          f"{hand * 1e6:.3f} uA/V by hand (Gm {pair * 1e9:.1f} nS, current ratio {ratio:.3f})")
    assert size.cm_loop_gain(point) == pytest.approx(hand, rel=0.05)
    # and without the body effect, within the share that gmb takes
    plain = 2 * design["MTOPP"].fingers / design["MDIO"].fingers / (resistance + 2 / gm)
    assert size.cm_loop_gain(point) == pytest.approx(plain, rel=0.25)


# instances of at most 100 um

@pytest.mark.parametrize("width, fingers", [(5, 50), (2, 150), (100, 3)])
def test_every_finger_is_an_instance_of_its_own(width, fingers):
    part = size.Part("M", "test", "nfet_01v8", 1.0, fingers, "D", "G", "S", "B", width=width)
    assert part.instances() == (1, fingers)


def test_a_finger_wider_than_an_instance_is_refused():
    part = size.Part("M", "test", "nfet_01v8", 1.0, 1, "D", "G", "S", "B", width=101)
    with pytest.raises(size.SizingError):
        part.instances()


def test_every_instance_of_the_design_holds_at_most_100_um(sized):
    design = sized[0]
    for part in design.parts.values():
        nf, count = part.instances()
        assert nf * part.width <= 100 and nf * count == part.fingers


# the design as the architecture asks

def test_input_pair_is_lvt_with_its_well_on_its_source(sized):
    design = sized[0]
    for name in ("MINP", "MINN"):
        part = design[name]
        assert part.model == "pfet_01v8_lvt" and part.length >= 0.35 and part.body == part.source == "TAIL"


def test_tops_are_copied_from_the_diode_with_a_ratio_above_one(sized):
    design = sized[0]
    assert design["MTOPP"].fingers > design["MDIO"].fingers
    assert design["MTOPP"].length == design["MDIO"].length
    assert design["MFIX"].gate == "VBP" and design["MFIX"].drain == design["MDIO"].drain == "CMFB"


def test_current_budget_is_the_sum_of_its_branches(sized):
    design, points, _, _ = sized
    rows, total = size.current_budget(design, points[("tt", 1.8)])
    assert total == pytest.approx(sum(value for _, value in rows))
    assert 10e-6 < total < 12e-6


def test_noise_budget_sums_in_power(sized):
    design, points, _, _ = sized
    rows, attenuation, _, _ = size.noise_budget(design, points[("tt", 1.8)])
    total = size.total_noise(rows, attenuation)
    assert total == pytest.approx(math.sqrt(sum(power for _, power, _ in rows)) * attenuation)
    assert total > max(math.sqrt(power) for _, power, _ in rows)


def test_nef_by_hand():
    # 4 uVrms, 10 uA, 300 K, 9.8 kHz
    thermal_voltage = 1.380649e-23 * 300 / 1.602176634e-19
    hand = 4e-6 * math.sqrt(2 * 10e-6 / (math.pi * thermal_voltage * 4 * 1.380649e-23 * 300 * 9.8e3))
    assert size.nef(4e-6, 10e-6, 300) == pytest.approx(hand)
    assert 4 < hand < 6


# tables

def test_missing_tables_fail(tmp_path):
    with pytest.raises(size.TableError, match="no table"):
        size.size(size.TARGETS, tmp_path)


def test_committed_sizes_are_what_the_script_writes(sized):
    design, points, rows, errors = sized
    nominal = points[("tt", 1.8)]
    _, total = size.current_budget(design, nominal)
    noise_rows, attenuation, _, _ = size.noise_budget(design, nominal)
    text = size.sizes_text(design, points, total, size.total_noise(noise_rows, attenuation))
    assert (ROOT / "design" / "ota_fc" / "sizes.toml").read_text() == text
    assert text.splitlines()[0].startswith("# Generated by design/ota_fc/size.py")


# every device count of sizes.toml to the rule of the primitive that will draw it

SIZES = tomllib.loads((ROOT / "design" / "ota_fc" / "sizes.toml").read_text())


def drawn_by(device):
    """The primitive of the architecture that will draw the device, built from its sizes;
    Array does not exist yet, so its branches are held to its unit alone."""
    model = device["model"].removeprefix("sky130_fd_pr__")
    primitive, _ = size.DRAWN_BY.get(device["role"], size.ARRAY)
    if primitive.startswith("Pair"):
        pattern = "ABBA/BAAB" if "ABBA/BAAB" in primitive else "ABBA"
        sources = "split" if "split" in primitive else "shared"
        return Pair(name="drawn", device=model, w=f"{device['w']:g}", l=f"{device['l']:g}", nf=device["nf"],
                    units=device["count"], pattern=pattern, sources=sources)
    assert device["count"] >= 1
    return Unit.from_um(model, f"{device['w']:g}", f"{device['l']:g}", device["nf"])


@pytest.mark.parametrize("device", SIZES["device"], ids=lambda device: device["name"])
def test_every_device_count_suits_its_primitive(device):
    drawn_by(device)


def test_the_cmfb_resistors_suit_the_resistor_array():
    first, second = SIZES["resistor"]
    assert (first["l"], first["segments"]) == (second["l"], second["segments"])
    Resistor(name="drawn", poly=first["model"].removeprefix("sky130_fd_pr__").removesuffix("_0p35"),
             w=f"{first['w']:g}", l=f"{first['l']:g}", segments=first["segments"], resistors=2)


def test_the_input_pair_is_a_multiple_of_four():
    roles = {device["role"]: device["count"] for device in SIZES["device"]}
    assert roles["input"] % 4 == 0 and size.DRAWN_BY["input"][1] == 4


@pytest.mark.parametrize("count, words", [(55, "odd"), (54, "no multiple of 4")])
def test_an_input_pair_just_off_the_rule_is_refused(count, words):
    device = next(device for device in SIZES["device"] if device["name"] == "MINP")
    with pytest.raises(SizeError, match=words):
        drawn_by(dict(device, count=count))


@pytest.mark.parametrize("count, multiple, drawable", [(55, 4, 56), (54, 4, 56), (53, 4, 52), (57, 4, 56),
                                                      (2, 4, 4), (29, 2, 30), (30, 2, 30), (7, 1, 7)])
def test_counts_go_to_the_nearest_drawable(count, multiple, drawable):
    assert size.drawable(count, multiple) == drawable


@pytest.mark.parametrize("count, multiple", [(0, 4), (5, 0)])
def test_no_drawable_count_fails(count, multiple):
    with pytest.raises(size.SizingError):
        size.drawable(count, multiple)


# the start-up device

def test_startup_idles_far_below_a_nanoamp(sized):
    design, points, _, _ = sized
    idle = {key: point.currents["startup"] for key, point in points.items()}
    assert all(0 < value < 1e-12 for value in idle.values()), idle


def test_startup_gate_above_its_source_fails(sized):
    design, points, _, _ = sized
    point = points[("tt", 1.8)]
    nodes = dict(point.nodes)
    live = size.Point(point.corner, point.vdd, dict(nodes, VBN=nodes["VCN"] + 0.001), point.currents, {},
                      point.figures)
    with pytest.raises(size.SizingError, match="above its source"):
        size.startup_idle(design, live)


def test_idle_current_follows_the_weak_inversion_law(sized):
    # 60 mV more below the source divides the current by exp(0.06 gm/ID), gm/ID near 30 S/A
    design = sized[0]
    table = design.models["nfet_01v8"]["tt"]
    first = size.idle_current(table, 1.0, -0.10, 1.0, 0.78)
    second = size.idle_current(table, 1.0, -0.16, 1.0, 0.78)
    assert 20 < math.log(first / second) / 0.06 < 40


class Flat:
    """A table whose current rises by factor each 25 mV step above a floor, with gm/ID 30."""

    device, corner = "nfet_01v8", "tt"

    def __init__(self, factor, floor=1e-14):
        self.factor, self.floor = factor, floor

    def current(self, length, vgs, vds, vsb):
        return self.floor * self.factor ** round(vgs / 0.025)

    def point(self, length, vgs, vds, vsb):
        return {"id": self.current(length, vgs, vds, vsb), "gm_id": 30.0}


@pytest.mark.parametrize("factor, anchor", [(999.0, 0.05), (1001.0, 0.025)])
def test_the_idle_anchor_is_the_first_step_three_decades_above_the_floor(factor, anchor):
    # just under 1000 times the floor at the first step moves the anchor to the second
    found = size.idle_current(Flat(factor), 1.0, -0.1, 1.0, 0.8)
    assert found == pytest.approx(1e-14 * factor ** round(anchor / 0.025) * math.exp((-0.1 - anchor) * 30))


def test_a_table_without_channel_current_fails():
    with pytest.raises(size.SizingError, match="no channel current"):
        size.idle_current(Flat(1.0), 1.0, -0.1, 1.0, 0.8)


@pytest.mark.parametrize("current, text", [(1e-10, "0.0001"), (0.99e-10, "9.900e-05"), (3.5e-6, "3.5000")])
def test_currents_are_written_to_their_figures(current, text):
    assert size.microamps(current) == text
