import importlib.util
import re
import subprocess
import sys

import pytest

from conftest import ROOT, export, halved_diode, simulate

sys.path.insert(0, str(ROOT / "design" / "ota_fc"))
spec = importlib.util.spec_from_file_location("check", ROOT / "design" / "ota_fc" / "check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

SIZES = check.load_sizes(ROOT / "design" / "ota_fc" / "sizes.toml")

# corner of the kit's library, temperature, supply: the op rows of the architecture
# fs at 85 C, 1.6 V is the crossing where the op bench once settled on a false point
OP_CORNERS = [("sf", -20, 1.6), ("ss", -20, 1.6), ("ff", 85, 1.98), ("fs", 85, 1.98), ("fs", 85, 1.6)]
STARTUP_CORNERS = [("sf", -20, 1.6), ("ff", 85, 1.98)]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return export(tmp_path_factory.mktemp("export"))


# the export

def test_export_opens_with_the_ten_ports(netlist):
    lines = [line for line in netlist.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt ota_fc VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCM IREF"


def test_export_holds_sizes_toml_device_by_device(netlist):
    assert check.compare(netlist, SIZES) == []


def test_committed_schematic_symbol_and_benches_are_what_their_scripts_write():
    for script in ("schematic.py", "benches.py"):
        result = subprocess.run([sys.executable, str(ROOT / "design" / "ota_fc" / script), "--check"],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr


def shorter_sink(lines):
    """One folding sink 10 nm shorter: the L line of the MSINKP instance array."""
    start = next(index for index, line in enumerate(lines) if "{name=MSINKP[" in line)
    index = lines.index("L=20", start)
    return lines[:index] + ["L=19.99"] + lines[index + 1:]


def bulk_on_vcn(lines):
    """The VCN diode's bulk moved from VSS to VCN: its bulk wire and label, which the
    generator puts 20 to 60 to the right of the symbol's origin."""
    x, y = next(line.split()[2:4] for line in lines if line.endswith("{name=MVCN"))
    x, y = int(x), int(y)
    wire = f"N {x + 20} {y} {x + 60} {y} {{lab=VSS}}"
    pin = next(line for line in lines if line.startswith(f"C {{devices/lab_pin.sym}} {x + 60} {y} "))
    changed = [line.replace("lab=VSS", "lab=VCN") if line in (wire, pin) else line for line in lines]
    assert sum(a != b for a, b in zip(lines, changed)) == 2
    return changed


@pytest.mark.parametrize("change, device, words", [
    (shorter_sink, "MSINKP", "L 19.99, sizes.toml has 20"),
    (bulk_on_vcn, "MVCN", "nets VCN VCN VSS VCN (d g s b), sizes.toml has VCN VCN VSS VSS"),
])
def test_a_changed_schematic_fails(tmp_path, change, device, words):
    # each case is the committed schematic with one device changed
    committed = (ROOT / "xschem" / "ota_fc.sch").read_text().splitlines()
    copy = change(committed)
    assert len(copy) == len(committed)
    assert 1 <= sum(a != b for a, b in zip(committed, copy)) <= 2
    case = tmp_path / "case" / "ota_fc.sch"
    case.parent.mkdir()
    case.write_text("\n".join(copy) + "\n")
    faults = check.compare(export(tmp_path / "export", case), SIZES)
    assert faults and all(fault.startswith(device) for fault in faults)
    assert any(words in fault for fault in faults)


def edited(netlist, old, new, count=1):
    assert old in netlist
    return netlist.replace(old, new, count)


def test_one_grid_step_in_width_fails(netlist):
    line = next(line for line in netlist.splitlines() if line.startswith("XMTAIL[7] "))
    faults = check.compare(edited(netlist, line, line.replace(" W=2 ", " W=2.01 ")), SIZES)
    assert faults == ["MTAIL[7]: W 2.01, sizes.toml has 2"]


def test_a_missing_instance_fails(netlist):
    count = next(device["count"] for device in SIZES["device"] if device["name"] == "MINN")
    line = next(line for line in netlist.splitlines() if line.startswith(f"XMINN[{count}] "))
    faults = check.compare(edited(netlist, line + "\n", ""), SIZES)
    assert faults == [f"MINN: {count - 1} instances, sizes.toml has {count}"]


def test_an_extra_device_fails(netlist):
    extra = "XMEXTRA VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1\n.ends"
    faults = check.compare(edited(netlist, ".ends", extra), SIZES)
    assert faults == ["MEXTRA: in the export, not in sizes.toml"]


def test_a_missing_device_fails(netlist):
    line = next(line for line in netlist.splitlines() if line.startswith("XMVCN "))
    assert check.compare(edited(netlist, line + "\n", ""), SIZES) == ["MVCN: in sizes.toml, not in the export"]


def test_another_model_fails(netlist):
    line = next(line for line in netlist.splitlines() if line.startswith("XMVCN "))
    faults = check.compare(edited(netlist, line, line.replace("nfet_01v8 ", "nfet_01v8_lvt ")), SIZES)
    assert faults == ["MVCN: model sky130_fd_pr__nfet_01v8_lvt, sizes.toml has sky130_fd_pr__nfet_01v8"]


def test_swapped_ports_fail(netlist):
    faults = check.compare(edited(netlist, "OUTP OUTN SENSEP", "OUTN OUTP SENSEP"), SIZES)
    assert faults[0].startswith("ports VDD VSS INP INN OUTN OUTP")


@pytest.mark.parametrize("text, words", [
    ("", "does not open with .subckt"),
    (".subckt ota_fc VDD\nXM1 a b c d sky130_fd_pr__nfet_01v8 L=x\n.ends\n", "unparsed parameter"),
    (".subckt ota_fc VDD\nXM1 a b c d L=1\n.ends\n", "no kit model"),
    (".subckt ota_fc VDD\nXM1 a b c d sky130_fd_pr__nfet_01v8 L=1\n", "no .ends"),
    (".subckt ota_fc VDD\nR1 a b 1k\n.ends\n", "not an instance of a kit device"),
    (".subckt ota_fc VDD\nXM1 a b c d sky130_fd_pr__nfet_01v8 L=1\nXM1 a b c d sky130_fd_pr__nfet_01v8 L=1\n"
     ".ends\n", "appears twice"),
])
def test_garbled_export_fails(text, words):
    with pytest.raises(check.CheckError, match=words):
        check.compare(text, SIZES)


# the operating point

@pytest.mark.ota_bench
@pytest.mark.parametrize("corner, temp, vdd", OP_CORNERS)
def test_every_device_is_50_mv_above_vdssat(netlist, tmp_path, corner, temp, vdd):
    devices, supply = check.parse_op(simulate(tmp_path, netlist, "op.sp", corner, temp, vdd))
    assert set(devices) == {device["name"] for device in SIZES["device"]}
    name, (margin, _) = check.least(devices)
    print(f"op at {corner}, {temp} C, {vdd} V: least margin {margin * 1e3:.1f} mV at {name}, "
          f"supply {supply:.2f} uA")
    assert margin >= 0.050, f"{name} is {margin * 1e3:.1f} mV above VDSsat"


@pytest.mark.ota_bench
def test_currents_at_tt_against_the_sizing_script(netlist, tmp_path):
    devices, supply = check.parse_op(simulate(tmp_path, netlist, "op.sp", "tt", 27, 1.8))
    predicted = {device["name"]: device["current_ua"] for device in SIZES["device"]}
    apart = {name: devices[name][1] / predicted[name] - 1 for name in predicted}
    for name, share in sorted(apart.items(), key=lambda item: -abs(item[1])):
        if abs(share) > 0.10:
            print(f"{name}: {devices[name][1]:.4f} uA simulated, {predicted[name]:.4f} uA predicted")
    print(f"tt, 1.8 V: supply {supply:.3f} uA simulated, {SIZES['summary']['supply_current_ua']:.3f} "
          f"uA predicted; largest current difference {max(abs(share) for share in apart.values()):.1%}")
    assert all(abs(share) <= 0.20 for share in apart.values()), apart


OP_LOG = """device MA count 2
     device m.x1.xma[1].msky130
         id           1e-06
        vds              0.3
      vdsat              0.2
device MB count 1
         id           -2e-06
        vds             -0.4
      vdsat            -0.35
supply_ua = 11.3
"""


def test_op_log_reading():
    devices, supply = check.parse_op(OP_LOG)
    assert devices["MA"] == pytest.approx((0.1, 2.0)) and devices["MB"] == pytest.approx((0.05, 2.0))
    assert supply == 11.3


@pytest.mark.parametrize("text, words", [
    (OP_LOG.replace("        vds             -0.4\n", ""), "MB: no vds"),
    (OP_LOG.replace("0.3\n", "x\n", 1), "unparsed number"),
    (OP_LOG.replace("supply_ua = 11.3\n", ""), "no supply"),
    (OP_LOG.replace("device MB count 1", "device MA count 1"), "printed twice"),
    ("", "no device lines"),
])
def test_garbled_op_log_fails(text, words):
    with pytest.raises(check.CheckError, match=words):
        check.parse_op(text)


@pytest.mark.parametrize("margins", [{"a": (0.06, 1), "b": (0.051, 1), "c": (0.07, 1)},
                                     {"c": (0.051, 1), "b": (0.07, 1), "a": (0.06, 1)}])
def test_least_margin_in_either_order(margins):
    name, (margin, _) = check.least(margins)
    assert margin == 0.051 and margins[name][0] == 0.051


# CMFB start-up

def startup(tmp_path, netlist, corner, temp, vdd, start):
    log = simulate(tmp_path, netlist, "startup.sp", corner, temp, vdd,
                   plants=[(".param start=0", f".param start={start}")])
    return check.parse_startup(log)


@pytest.mark.ota_bench
@pytest.mark.parametrize("corner, temp, vdd", STARTUP_CORNERS)
@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_cmfb_starts_from_either_rail(netlist, tmp_path, corner, temp, vdd, rail):
    final, settle = startup(tmp_path, netlist, corner, temp, vdd, vdd if rail == "VDD" else 0)
    print(f"start-up from {rail} at {corner}, {temp} C, {vdd} V: within 50 mV of VCM after {settle:.3f} us, "
          f"{final:.2f} mV off at 20 us")
    assert abs(final) <= 50


@pytest.mark.ota_bench
def test_the_bench_sees_the_cm_loop(netlist, tmp_path):
    # the CMFB diode at half its width moves the settling, so the bench follows the loop
    halved = halved_diode(netlist)
    for name in ("base", "half"):
        (tmp_path / name).mkdir()
    base = startup(tmp_path / "base", netlist, "sf", -20, 1.6, 0)
    half = startup(tmp_path / "half", halved, "sf", -20, 1.6, 0)
    print(f"sf, -20 C, 1.6 V from VSS: {base[1]:.3f} us and {base[0]:.2f} mV, with the diode halved "
          f"{half[1]:.3f} us and {half[0]:.2f} mV")
    assert abs(half[1] / base[1] - 1) > 0.2 or abs(half[0] - base[0]) > 2


@pytest.mark.parametrize("text, words", [
    ("final_error_mv = 1\n", "0 lines of settle_us"),
    ("final_error_mv = 1\nsettle_us = 2\nsettle_us = 3\n", "2 lines of settle_us"),
    ("final_error_mv = x\nsettle_us = 2\n", "unparsed number"),
])
def test_garbled_startup_log_fails(text, words):
    with pytest.raises(check.CheckError, match=words):
        check.parse_startup(text)


# the inner nets' starts of mc.sp and rejection.sp, from the sizing script's op point

bench_spec = importlib.util.spec_from_file_location("benches", ROOT / "design" / "ota_fc" / "benches.py")
benches = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(benches)


def test_a_stale_nodeset_fails():
    # one node of the op point 10 mV off: the deck that benches.py writes no longer matches
    data = check.load_sizes(ROOT / "design" / "ota_fc" / "sizes.toml")
    path, (vdd, nets) = next(iter(benches.NODESETS.items()))
    committed = path.read_text()
    assert benches.with_nodesets(committed, benches.nodeset_lines(data, vdd, nets)) == committed
    for point in data["op"]:
        if point["vdd"] == vdd:
            point["nodes"]["VCN"] += 0.010
    assert benches.with_nodesets(committed, benches.nodeset_lines(data, vdd, nets)) != committed


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("op"), "0 operating points"),
    (lambda data: data["op"].append(dict(data["op"][0])), "2 operating points"),
    (lambda data: [point["nodes"].pop("CMO") for point in data["op"]], "no node CMO"),
])
def test_sizes_without_their_op_point_fail(change, words):
    data = check.load_sizes(ROOT / "design" / "ota_fc" / "sizes.toml")
    change(data)
    with pytest.raises(benches.SchematicError, match=words):
        for vdd, nets in benches.NODESETS.values():
            benches.nodeset_lines(data, vdd, nets)


@pytest.mark.parametrize("deck", [
    "* a deck\n.nodeset v(outp)=0.8\n.end\n",
    "* a deck\n.nodeset v(x1.vcn)=0.7\n* between\n.nodeset v(x1.vbp)=0.6\n.end\n",
])
def test_a_deck_without_one_block_of_inner_nodesets_fails(deck):
    with pytest.raises(benches.SchematicError, match="no block"):
        benches.with_nodesets(deck, [".nodeset v(x1.vcn)=0.779"])


NODE_LOG = "supply_ua = 11.3\nnode VCN = 0.779\nnode VBN = 0.65\n"


def test_op_nodes_are_read():
    assert check.parse_nodes(NODE_LOG) == {"VCN": 0.779, "VBN": 0.65}


@pytest.mark.parametrize("text, words", [
    ("supply_ua = 11.3\n", "no node lines"),
    (NODE_LOG + "node VCN = 0.78\n", "printed twice"),
    ("node VCN = x\n", "unparsed number"),
    ("node VCN 0.779\n", "unparsed line"),
])
def test_garbled_op_nodes_fail(text, words):
    with pytest.raises(check.CheckError, match=words):
        check.parse_nodes(text)


@pytest.fixture(scope="module")
def simulation_netlist(tmp_path_factory):
    return export(tmp_path_factory.mktemp("simulation"), simulation=True)


@pytest.mark.ota_bench
@pytest.mark.parametrize("vdd", [1.6, 1.8])
def test_the_nodesets_are_the_simulated_op_point(simulation_netlist, tmp_path, vdd):
    simulated = check.parse_nodes(simulate(tmp_path, simulation_netlist, "op.sp", "tt", 27, vdd))
    script = benches.operating_point(check.load_sizes(ROOT / "design" / "ota_fc" / "sizes.toml"), vdd)
    nodes = {node for deck_vdd, nets in benches.NODESETS.values() if deck_vdd == vdd for _, node in nets}
    apart = {node: simulated[node] - script[node] for node in sorted(nodes)}
    print(f"tt, {vdd} V: script against ngspice, " + ", ".join(f"{node} {gap * 1e3:+.1f} mV"
                                                           for node, gap in apart.items()))
    assert all(abs(gap) <= 0.020 for gap in apart.values()), apart


@pytest.mark.ota_bench
def test_startup_idle_current_against_the_tables(simulation_netlist, tmp_path):
    sys.path.insert(0, str(ROOT / "design" / "ota_fc"))
    size_spec = importlib.util.spec_from_file_location("size", ROOT / "design" / "ota_fc" / "size.py")
    size = importlib.util.module_from_spec(size_spec)
    size_spec.loader.exec_module(size)
    from rislay.gmid.table import Device

    log = simulate(tmp_path, simulation_netlist, "op.sp", "tt", 27, 1.8)
    devices, _ = check.parse_op(log)
    nodes = check.parse_nodes(log)
    simulated = devices["MSU"][1] * 1e-6
    part = next(device for device in SIZES["device"] if device["name"] == "MSU")
    table = Device("nfet_01v8", "tt", ROOT / "build" / "gmid")
    hand = part["count"] * size.idle_current(table, part["l"], nodes["VBN"] - nodes["VCN"], 1.8 - nodes["VCN"],
                                             nodes["VCN"])
    written = part["current_ua"] * 1e-6
    print(f"start-up idle at tt, 1.8 V: {simulated:.3e} A simulated, {hand:.3e} A by hand at the simulated "
          f"nodes, {written:.3e} A in sizes.toml (VGS {(nodes['VBN'] - nodes['VCN']) * 1e3:.1f} mV)")
    assert hand == pytest.approx(simulated, rel=0.30)
    assert written == pytest.approx(simulated, rel=0.30)


def without_startup(netlist):
    """The export without the start-up device's instance and its continuation line."""
    lines = netlist.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("XMSU "))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return "\n".join(lines[:start] + lines[end:]) + "\n"


@pytest.mark.ota_bench
def test_startup_leaves_the_live_currents(simulation_netlist, tmp_path):
    # every branch of the live state within 1% with and without MSU, at tt, 1.8 V
    with_device, supply = check.parse_op(simulate(tmp_path / "with", simulation_netlist, "op.sp", "tt", 27, 1.8))
    shown = "echo device MSU count 1\nshow m.x1.xmsu.msky130_fd_pr__nfet_01v8 : id vds vdsat\n"
    bare_cell, bare_supply = check.parse_op(simulate(tmp_path / "without", without_startup(simulation_netlist),
                                                     "op.sp", "tt", 27, 1.8, plants=[(shown, "")]))
    assert set(with_device) - set(bare_cell) == {"MSU"}
    apart = {name: with_device[name][1] / bare_cell[name][1] - 1 for name in bare_cell}
    name = max(apart, key=lambda key: abs(apart[key]))
    print(f"tt, 1.8 V: largest current change from MSU {apart[name]:.2e} at {name}, supply {supply:.4f} against "
          f"{bare_supply:.4f} uA")
    assert all(abs(share) < 0.01 for share in apart.values()), apart
