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
    inside = crossings.table([(crossing, "resistor", "resistor_ratio", {"a": [0.1, 0.05]})], rows)
    past = crossings.table([(crossing, "resistor", "resistor_ratio", {"a": [0.05, 0.1001]})], rows)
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


# split-source pairs

def test_split_pairs_come_from_the_sweep():
    from rislay import sweep
    cells = sweep.load(ROOT / "cells" / "sweep.toml")
    assert crossings.split_pairs(cells) == ["pair_n_min_split", "pair_nlvt_cmfb", "pair_nlvt_split_2d"]


def test_a_sweep_without_split_pairs_fails():
    from rislay import sweep
    cells = [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml")
             if not (isinstance(cell, sweep.KINDS["pair"]) and cell.split)]
    with pytest.raises(crossings.StudyError, match="split"):
        crossings.split_pairs(cells)


@pytest.mark.parametrize("values", [{"shared": [49.0], "split_a": [30.0], "split_b": [51.0]},
                                    {"shared": [49.0], "split_a": [51.0], "split_b": [30.0]}])
def test_worst_split_pair_is_picked_apart_from_the_rest(values):
    split = crossings.only(values, ["split_a", "split_b"])
    assert crossings.worst(MAX_ROW, split)[1] == 51.0
    assert "shared" not in split


def test_worst_of_all_pairs_can_be_a_shared_one():
    values = {"shared": [51.0], "split_a": [30.0], "split_b": [49.0]}
    assert crossings.worst(MAX_ROW, values) == ("shared", 51.0)
    assert crossings.worst(MAX_ROW, crossings.only(values, ["split_a", "split_b"])) == ("split_b", 49.0)


def test_a_split_pair_missing_from_the_log_fails():
    with pytest.raises(crossings.StudyError, match="split_b"):
        crossings.only({"split_a": [1.0]}, ["split_a", "split_b"])


def test_split_line_is_missed_just_past_the_limit():
    crossing = ("case", "tt", 1.8, 27)
    rows = {"pair_offset": {"name": "pair_offset", "max": 50, "unit": "uV"}}
    inside = crossings.table([(crossing, "pair, split sources", "pair_offset", {"a": [50.0]})], rows)
    past = crossings.table([(crossing, "pair, split sources", "pair_offset", {"a": [50.01]})], rows)
    assert inside.splitlines()[-1].endswith("| met |")
    assert past.splitlines()[-1].endswith("| missed |")


# the OTA's ac and op benches

AC_LOG = "out_cm_error_mv = -1.55\ngain_db = 72.81\ngbw_mhz = 3.377\nphase_at_gbw_deg = -122.1\n"
OP_LOG = """supply_ua = 11.24
device MA count 2
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x1.xma[1].msky1
         id           1e-06
        vds              0.3
      vdsat              0.2
device MB count 1
         id           -2e-06
        vds             -0.4
      vdsat            -0.35
"""
OTA_ROWS = {"dc_gain": {"name": "dc_gain", "min": 60}, "gbw": {"name": "gbw", "min": 1.0}}


def test_ac_figures_are_read():
    assert crossings.parse_ac(AC_LOG) == {"gain_db": 72.81, "gbw_mhz": 3.377}


@pytest.mark.parametrize("text", [AC_LOG.replace("gbw_mhz = 3.377\n", ""), AC_LOG.replace("72.81", "x"),
                                  AC_LOG.replace("72.81", "nan"), AC_LOG + "gain_db = 70\n", ""])
def test_garbled_or_missing_ac_figures_fail(text):
    with pytest.raises(crossings.StudyError):
        crossings.parse_ac(text)


def test_op_margins_and_supply_are_read():
    margins, supply = crossings.parse_op(OP_LOG, ["MA", "MB"])
    assert margins["MA"] == pytest.approx((0.1, 2.0))
    assert margins["MB"] == pytest.approx((0.05, 2.0))
    assert supply == 11.24


@pytest.mark.parametrize("text, devices", [
    (OP_LOG, ["MA", "MB", "MC"]),
    (OP_LOG, ["MA"]),
    (OP_LOG.replace("supply_ua = 11.24\n", ""), ["MA", "MB"]),
    (OP_LOG.replace("supply_ua = 11.24", "supply_ua = lots"), ["MA", "MB"]),
    (OP_LOG.replace("        vds             -0.4\n", ""), ["MA", "MB"]),
    (OP_LOG.replace("0.3\n", "x\n", 1), ["MA", "MB"]),
    ("", ["MA", "MB"]),
])
def test_garbled_or_incomplete_op_log_fails(text, devices):
    with pytest.raises(crossings.StudyError):
        crossings.parse_op(text, devices)


@pytest.mark.parametrize("margins", [{"MA": (0.06, 1.0), "MB": (-0.001, 1.0)},
                                     {"MB": (0.06, 1.0), "MA": (-0.001, 1.0)}])
def test_least_margin_in_either_order(margins):
    device, (margin, _) = crossings.least_margin(margins)
    assert margin == -0.001 and margins[device][0] == -0.001


def test_no_margins_fail():
    with pytest.raises(crossings.StudyError):
        crossings.least_margin({})


def test_sizes_name_every_op_device():
    devices = crossings.sized_devices()
    assert "MTAIL" in devices and "MSINKP" in devices and len(devices) == len(set(devices))


def test_sizes_without_devices_fail(tmp_path):
    (tmp_path / "sizes.toml").write_text("[summary]\nsupply_current_ua = 11\n")
    with pytest.raises(crossings.StudyError):
        crossings.sized_devices(tmp_path / "sizes.toml")


@pytest.mark.parametrize("figures, margin, status", [
    ({"gain_db": 60.0, "gbw_mhz": 1.0}, 0.0, "met"),
    ({"gain_db": 59.99, "gbw_mhz": 1.0}, 0.05, "missed: dc_gain"),
    ({"gain_db": 60.0, "gbw_mhz": 0.999}, 0.05, "missed: gbw"),
    ({"gain_db": 70.0, "gbw_mhz": 3.0}, -0.0001, "missed: MA below VDSsat"),
    ({"gain_db": 0.0, "gbw_mhz": 0.0}, 0.05, "missed: dc_gain, gbw"),
])
def test_ota_status_just_past_each_limit(figures, margin, status):
    assert crossings.ota_status(OTA_ROWS, figures, margin, "MA") == status


def test_ota_table_shows_the_least_margin_and_its_device():
    crossing = ("case", "tt", 1.8, 27)
    margins = {"MA": (0.12, 1.0), "MB": (0.048, 2.0)}
    line = crossings.ota_table([(crossing, {"gain_db": 72.8, "gbw_mhz": 3.38},
                                 (margins, 11.24, [], "Newton"))], OTA_ROWS).splitlines()[-1]
    assert line == "| case | tt | 1.8 V | 27 C | 72.8 dB | 3.38 MHz | 48.0 mV | MB | 11.24 uA | Newton | met |"


def test_ota_table_voids_a_false_operating_point():
    crossing = ("case", "fs", 1.6, 85)
    margins = {"MA": (-1.44, 1.0), "MB": (0.048, 2.0)}
    line = crossings.ota_table([(crossing, {"gain_db": 72.4, "gbw_mhz": 2.92},
                                 (margins, 266.5, [("MS1A", 382.4)], "dynamic gmin stepping"))],
                               OTA_ROWS).splitlines()[-1]
    assert "| none | none | 266.50 uA |" in line
    assert line.endswith("| void: false operating point, MS1A at 382 V across drain and source |")


@pytest.mark.parametrize("vds, beyond", [(1.7, []), (1.7001, [("MB", 1.7001)]), (-1.7001, [("MB", 1.7001)])])
def test_a_device_just_beyond_the_rails_is_found(vds, beyond):
    text = OP_LOG.replace("        vds             -0.4\n", f"        vds             {vds}\n")
    assert crossings.beyond_rails(text, 1.6) == beyond


def test_devices_beyond_the_rails_come_greatest_first():
    high = OP_LOG.replace("0.3\n", "3.5\n", 1).replace("-0.4\n", "-380\n")
    low = OP_LOG.replace("0.3\n", "380\n", 1).replace("-0.4\n", "-3.5\n")
    assert crossings.beyond_rails(high, 1.6) == [("MB", 380.0), ("MA", 3.5)]
    assert crossings.beyond_rails(low, 1.6) == [("MA", 380.0), ("MB", 3.5)]


@pytest.mark.parametrize("text", ["", OP_LOG.replace("0.3\n", "x\n", 1)])
def test_rails_of_a_garbled_op_log_fail(text):
    with pytest.raises(crossings.StudyError):
        crossings.beyond_rails(text, 1.6)


@pytest.mark.parametrize("notes, path", [
    ("", "Newton"),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "dynamic gmin stepping"),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", "true gmin stepping"),
    ("Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n",
     "source stepping"),
])
def test_the_way_to_the_operating_point_is_named(notes, path):
    assert crossings.dc_path(notes + OP_LOG) == path


def test_ota_rows_are_the_locked_ones():
    rows = crossings.limits(ROOT / "signoff" / "ota.limits.toml")
    assert rows["dc_gain"]["min"] == 60 and rows["gbw"]["min"] == 1.0
    assert set(crossings.AC_FIGURES.values()) <= set(rows)


def test_ota_study_configuration_adds_the_passive_corners_and_op():
    import tomllib
    configuration = tomllib.loads((ROOT / "signoff" / "ota_crossings.toml").read_text())
    assert configuration["include"] == "signoff/ota.toml"
    corners = {corner["name"]: corner for corner in configuration["corner"]}
    assert corners["ss_passives_low"]["process"] == "ss"
    assert corners["ss_passives_low"]["res"] == corners["ss_passives_low"]["cap"] == "low"
    assert corners["ff_passives_high"]["process"] == "ff"
    assert corners["ff_passives_high"]["res"] == corners["ff_passives_high"]["cap"] == "high"
    assert [bench["deck"] for bench in configuration["bench"]] == ["benches/op.sp"]
    signed_off = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())
    assert "op" not in {bench["name"] for bench in signed_off["bench"]}


# signoff's verdict on a run

MET = ("ac ss_passives_low temp=-20.0 vdd=1.6: out_cm_error_mv=-1.5517, gain_db=72.813, gbw_mhz=3.3774\n"
       "row dc_gain, met on the schematic: 72.8128 dB (at least 60) at ss_passives_low temp=-20.0 vdd=1.6\n"
       "row gbw, met on the schematic: 3.37736 MHz (at least 1) at ss_passives_low temp=-20.0 vdd=1.6\n"
       "Not a sign-off. Schematic of ota_fc; runs in build/crossings/ac_ss_passives_low/spec\n")
MISSED = MET.replace("row gbw, met", "row gbw, missed")
VOID = ("op tt: ngspice: Error: RHS \"v(nonexistent)\" invalid; see build/crossings/op_tt/spec/op/tt/run.log\n"
        "Not a sign-off. Schematic of ota_fc; runs in build/crossings/op_tt/spec\n")


def test_a_clean_run_misses_no_row():
    assert crossings.verdict(MET, 0, "ac") == set()


def test_missed_rows_are_named():
    assert crossings.verdict(MISSED, 1, "ac") == {"gbw"}


@pytest.mark.parametrize("output, code, bench", [
    (VOID, 1, "op"),
    (MET, 1, "ac"),
    (MET, 0, "op"),
    ("", 1, "ac"),
    (MET + MET, 0, "ac"),
])
def test_a_voided_or_unread_run_fails(output, code, bench):
    with pytest.raises(crossings.StudyError):
        crossings.verdict(output, code, bench)


# main on canned bench results: each bench's figures reach their own table

def canned_primitive(bench, crossing, out, counts):
    cells = sorted(counts)
    values = {cell: [0.25] * counts[cell] for cell in cells}
    extra = None
    if bench == "mirror":
        extra = {cell: (0.4321, 0.5432) for cell in cells}
    elif bench == "resistor":
        extra = {cell: {"A": 765432.0, "B": 765000.0} for cell in cells}
    return f"signoff sim {bench} {crossing[1]}", values, extra


def canned_ota(bench, crossing, out, devices):
    if bench == "ac":
        return "signoff sim ac", {"gain_db": 71.25, "gbw_mhz": 2.875}, None
    margins = {device: (0.0987, 1.0) for device in devices}
    return "signoff sim op", (margins, 11.11, [], "Newton"), None


def test_main_puts_each_bench_in_its_table(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "primitive", canned_primitive)
    monkeypatch.setattr(crossings, "ota", canned_ota)
    doc = tmp_path / "crossings.md"
    assert crossings.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "-j", "1"]) == 0
    text = doc.read_text()
    resistor_values = [line for line in text.splitlines() if "765.4 kohm" in line]
    headroom = [line for line in text.splitlines() if "0.432 V" in line and "0.543 V" in line]
    rows = [line for line in text.splitlines() if "| 0.25" in line]
    amplifier = [line for line in text.splitlines() if "71.2 dB" in line and "2.88 MHz" in line]
    count = len(crossings.CROSSINGS)
    assert len(resistor_values) == count and len(headroom) == count and len(amplifier) == count
    # pair, its split line, mirror, resistor and route at every crossing
    assert len(rows) == 5 * count
    assert all("98.7 mV" in line and "11.11 uA" in line for line in amplifier)
