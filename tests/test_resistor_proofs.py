import tomllib
from decimal import Decimal
from fractions import Fraction

import pytest

from conftest import CASES, need
from resistor_layouts import draw_resistor
from rislay import magic, proofs
from rislay.primitives import resistor
from rislay.primitives.resistor import Resistor

CASE_LIST = tomllib.loads((CASES / "proofs" / "resistor_layouts.toml").read_text())["case"]
DRAW_KEYS = {"row", "wiring", "w", "shift", "lift", "grow", "widths", "marker", "extra_cuts",
             "reverse", "open_link", "body_contact", "loose", "ports_on", "split_dummies"}
ENTRY_KEYS = {"poly", "l", "segments", "resistors", "dummies"}
INDEXED = ("shift", "lift", "grow", "widths")


def entry_for(case):
    entry = {"poly": "res_xhigh_po", "w": f"{case.get('w', 350) / 1000:g}", "l": "2",
             "segments": 2, "resistors": 2, "dummies": 1}
    entry.update({key: value for key, value in case.items() if key in ENTRY_KEYS})
    return entry


def drawn(case, path):
    options = {key: value for key, value in case.items() if key in DRAW_KEYS}
    for key in INDEXED:
        if key in options:
            options[key] = {int(index): value for index, value in options[key].items()}
    return draw_resistor(path, **options)


def failed(results):
    return sorted({result.proof for result in results if not result.passed})


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_resistor_case(case, tmp_path):
    gds = drawn(case, tmp_path / "case.gds")
    results = proofs.prove_resistor("case", entry_for(case), proofs.extract_resistor(gds))
    assert failed(results) == sorted(case["fails"]), [result.line() for result in results]


def test_every_proof_runs_once(tmp_path):
    extraction = proofs.extract_resistor(draw_resistor(tmp_path / "case.gds"))
    results = proofs.prove_resistor("case", entry_for({}), extraction)
    assert [result.proof for result in results] == ["labels", "device", "chain", "segments", "size",
                                                    "centroid", "dummies", "order", "vias"]


def test_segments_read_from_the_drawing(tmp_path):
    extraction = proofs.extract_resistor(draw_resistor(tmp_path / "case.gds", grow={2: 10}))
    sizes = [segment.size for segment in extraction.segments]
    assert sizes == [(350, 2000)] * 2 + [(350, 2010)] + [(350, 2000)] * 3
    assert all(segment.upright and segment.marker == "urpm" for segment in extraction.segments)
    ends = [tuple(extraction.net_name(net) for net in segment.ends) for segment in extraction.segments]
    assert ends[0] == ends[-1] == ("DUM", "DUM")
    # bottom end first: each resistor enters and leaves at the bottom, joined at the top
    assert [end for end, _ in ends[1:5]] == ["PA", "PB", "NB", "NA"]
    assert ends[1][1] == ends[4][1] != ends[2][1] == ends[3][1]
    assert ends[1][1].startswith("unlabelled")


def test_centroid_one_step_is_exact(tmp_path):
    # one of the two A segments 5 nm to the right moves A's centroid by 5/2 nm
    extraction = proofs.extract_resistor(draw_resistor(tmp_path / "case.gds", shift={1: 5}))
    results = proofs.prove_resistor("case", entry_for({}), extraction)
    centroid = next(result for result in results if result.proof == "centroid")
    assert centroid.detail == "A at (3677.500, 1000), B at (3675, 1000) nm"
    centres = {letter: proofs.centroid(segment.polygon for segment in extraction.segments
                                       if segment.role == letter) for letter in "AB"}
    assert centres["A"][0] - centres["B"][0] == Fraction(5, 2)


@pytest.mark.parametrize("resistors, segments, dummies, row", [
    (1, 1, 1, "DAD"),
    (1, 3, 2, "DDAAADD"),
    (2, 2, 1, "DABBAD"),
    (2, 4, 1, "DABBAABBAD"),
    (3, 2, 2, "DDABCCBADD"),
    (4, 2, 1, "DABCDDCBAD"),
])
def test_requested_rows(resistors, segments, dummies, row):
    entry = {"poly": "res_xhigh_po", "w": "0.35", "l": "17.5", "segments": segments,
             "resistors": resistors, "dummies": dummies}
    assert proofs.resistor_request(entry)["row"] == row


@pytest.mark.parametrize("port", proofs.resistor_ports("AB"))
def test_missing_label_fails(port, tmp_path):
    others = set(proofs.resistor_ports("AB")) - {port}
    gds = draw_resistor(tmp_path / "case.gds", labels=others)
    with pytest.raises(proofs.ProofError, match=f"label {port} is missing"):
        proofs.prove_resistor("case", entry_for({}), proofs.extract_resistor(gds))


def test_no_segment_fails(tmp_path):
    gds = draw_resistor(tmp_path / "case.gds")
    extraction = proofs.extract_resistor(gds)
    extraction.segments = []
    assert {"device", "chain", "segments", "size", "centroid", "dummies", "order"} <= set(
        failed(proofs.prove_resistor("case", entry_for({}), extraction)))


# the command line

RESISTOR_ENTRY = ('[[resistor]]\nname = "case"\npoly = "res_xhigh_po"\nw = "0.35"\nl = "2"\n'
                  'segments = 2\nresistors = 2\n')


def run_main(tmp_path, sweep_text, draw=True, **options):
    build = tmp_path / "build"
    (build / "case").mkdir(parents=True)
    if draw:
        draw_resistor(build / "case" / "case.gds", **options)
    sweep = tmp_path / "sweep.toml"
    sweep.write_text(sweep_text)
    return proofs.main(["--sweep", str(sweep), "--build", str(build), "case"])


def test_command_passes_on_a_good_array(tmp_path, capsys):
    assert run_main(tmp_path, RESISTOR_ENTRY) == 0
    assert "9 proofs run, 0 failed" in capsys.readouterr().out


def test_command_fails_on_a_longer_segment(tmp_path, capsys):
    assert run_main(tmp_path, RESISTOR_ENTRY, grow={4: 10}) == 1
    assert "FAIL size      case: 1 segments differ from W 350 L 2000 nm" in capsys.readouterr().out


def test_command_fails_on_a_missing_label(tmp_path, capsys):
    assert run_main(tmp_path, RESISTOR_ENTRY, labels={"PA", "NA", "PB", "NB", "B"}) == 1
    assert "ERROR case: case: label DUM is missing" in capsys.readouterr().out


def test_command_fails_on_a_missing_gds(tmp_path, capsys):
    assert run_main(tmp_path, RESISTOR_ENTRY, draw=False) == 1
    assert "no GDS" in capsys.readouterr().out


def test_command_fails_on_a_cell_without_sweep_entry(tmp_path, capsys):
    assert run_main(tmp_path, RESISTOR_ENTRY.replace('"case"', '"other"')) == 1
    assert "no entry in the sweep" in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [
    ('w = "0.35"', 'w = "wide"'),
    ('w = "0.35"', 'w = "0.4"'),
    ('w = "0.35"\n', ''),
    ('l = "2"', 'l = "2.005"'),
    ('l = "2"', 'l = "0.49"'),
    ('poly = "res_xhigh_po"', 'poly = "nokit_po"'),
    ('segments = 2', 'segments = 3'),
    ('segments = 2', 'segments = "2"'),
    ('resistors = 2', 'resistors = 5'),
    ('resistors = 2', 'resistors = 0'),
    ('resistors = 2', 'resistors = 2\ndummies = -1'),
    ('resistors = 2', 'resistors = 2\ndummies = 0'),
    ('resistors = 2', 'resistors = 2\nratio = 1'),
])
def test_command_fails_on_an_unusable_entry(old, new, tmp_path, capsys):
    assert old in RESISTOR_ENTRY
    assert run_main(tmp_path, RESISTOR_ENTRY.replace(old, new)) == 1
    assert "ERROR case: case: sweep entry unusable" in capsys.readouterr().out


def test_command_fails_on_a_garbled_sweep(tmp_path, capsys):
    assert run_main(tmp_path, RESISTOR_ENTRY.replace("]]", "]", 1)) == 1
    assert "ERROR" in capsys.readouterr().out


# the segment as the kit draws it and Magic extracts it

EXTRACT = """\
drc off
if {[catch {
    gds read segment.gds
    load segment
    flatten flat
    load flat
    extract all
    ext2spice lvs
    ext2spice -o flat.spice
} message]} {
    puts "RISLAY-ERROR: $message"
} else {
    puts "RISLAY-DONE"
}
quit -noprompt
"""


@pytest.mark.parametrize("poly, w, l", [
    ("res_xhigh_po", "0.35", "17.5"),
    ("res_high_po", "0.69", "3"),
    ("res_xhigh_po", "2.85", "0.5"),
])
def test_segment_matches_magic_extraction(poly, w, l, tmp_path):
    # Our L is the body between the poly heads, and Magic's extracted l must be the same
    need("magic")
    code = w.replace(".", "p")
    script = magic.Tcl("segment")
    script.add("box values 0 0 0 0")
    script.add(f"magic::gencell sky130::sky130_fd_pr__{poly}_{code} r w {w} l {l} m 1 nx 1 guard 0")
    magic.run(script.text(), tmp_path, name="segment", expect=["segment.gds"])
    magic.run(EXTRACT, tmp_path, name="extract", expect=["flat.spice"])
    devices = [line.split() for line in (tmp_path / "flat.spice").read_text().splitlines()
               if line.startswith("X")]
    assert len(devices) == 1
    assert devices[0][4] == f"sky130_fd_pr__{poly}_{code}"
    assert devices[0][5] == f"l={l}"

    extraction = proofs.extract_resistor(tmp_path / "segment.gds")
    assert len(extraction.segments) == 1
    segment = extraction.segments[0]
    wanted = tuple(int(Decimal(value) * 1000) for value in (w, l))
    assert segment.size == wanted and segment.upright
    assert segment.marker == proofs.RESISTOR_MARKERS[poly]
    assert None not in segment.ends and segment.ends[0] != segment.ends[1]


# built arrays, and copies of their Magic script with one deliberate test bug each

SMALL = {"name": "case", "poly": "res_high_po", "w": "0.69", "l": "5", "segments": 2, "resistors": 2}
CMFB = {"name": "case", "poly": "res_xhigh_po", "w": "0.35", "l": "17.5", "segments": 8, "resistors": 2}
A_VIA = "    box values 1.385um 9.58um 1.645um 9.84um\n    paint via1\n"
B_VIA = "    box values 2.555um 10.08um 2.815um 10.34um\n    paint via1\n"


def built(tmp_path, entry, bugs=()):
    """The cell's own script with each (old, new) replaced once, run in Magic; the results."""
    need("magic")
    cell = Resistor.from_entry(entry)
    text = cell.script(resistor.probe(cell.segment, tmp_path / "probe"))
    for old, new in bugs:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    magic.run(text, tmp_path / "case", name="case", expect=["case.gds"])
    return proofs.prove_resistor("case", entry, proofs.extract_resistor(tmp_path / "case" / "case.gds"))


@pytest.mark.parametrize("entry", [SMALL, CMFB], ids=["small", "cmfb"])
def test_built_array_passes(entry, tmp_path):
    results = built(tmp_path, entry)
    assert failed(results) == [], [result.line() for result in results]


@pytest.mark.parametrize("entry, bugs, fails", [
    # deliberate test bug: one A segment of the CMFB array 10 nm longer
    (CMFB, [("r1 w 0.35 l 17.5 ", "r1 w 0.35 l 17.51 ")], ["size", "centroid"]),
    # deliberate test bug: one B segment 10 nm longer
    (SMALL, [("r2 w 0.69 l 5 ", "r2 w 0.69 l 5.01 ")], ["size", "centroid"]),
    # deliberate test bug: the left dummy 10 nm longer
    (SMALL, [("r0 w 0.69 l 5 ", "r0 w 0.69 l 5.01 ")], ["size"]),
    # deliberate test bug: one A segment a grid step to the right
    (SMALL, [("box values 1.17um 0um 1.17um 0um", "box values 1.175um 0um 1.175um 0um")], ["centroid"]),
    # deliberate test bug: one B segment a grid step to the left
    (SMALL, [("box values 3.51um 0um 3.51um 0um", "box values 3.505um 0um 3.505um 0um")], ["centroid"]),
    # deliberate test bug: the left dummy left out
    (SMALL, [("magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 r0 ", "# r0 ")], ["dummies", "order"]),
    # deliberate test bug: the right dummy left out
    (SMALL, [("magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 r5 ", "# r5 ")], ["dummies", "order"]),
    # deliberate test bug: a second via1 on A's joint track, between the stubs
    (SMALL, [(A_VIA, A_VIA + A_VIA.replace("1.385um", "1.97um").replace("1.645um", "2.23um"))], ["vias"]),
    # deliberate test bug: a second via1 on B's joint track, between the stubs
    (SMALL, [(B_VIA, B_VIA + B_VIA.replace("2.555um", "3.14um").replace("2.815um", "3.40um"))], ["vias"]),
], ids=["cmfb_a_longer", "b_longer", "dummy_longer", "a_right", "b_left", "left_dummy_gone",
        "right_dummy_gone", "a_extra_via1", "b_extra_via1"])
def test_built_array_with_a_bug_fails(entry, bugs, fails, tmp_path):
    results = built(tmp_path, entry, bugs)
    assert failed(results) == sorted(fails), [result.line() for result in results]


def test_built_array_without_a_label_fails(tmp_path):
    # deliberate test bug: the PB label left out
    with pytest.raises(proofs.ProofError, match="label PB is missing"):
        built(tmp_path, SMALL, [("    label PB c metal2\n    port make 3\n", "")])
