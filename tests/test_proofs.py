import tomllib
from fractions import Fraction

import pytest

from conftest import CASES
from layouts import draw
from rislay import proofs

LAYOUTS = tomllib.loads((CASES / "proofs" / "layouts.toml").read_text())["case"]
DRAW_KEYS = {"row", "shift", "lift", "widths", "ring", "ring_gap", "metal_gap", "polarity", "length",
             "extra_cuts"}
ENTRY_KEYS = {"pattern", "units"}


def entry_for(case):
    entry = {"device": case.get("device", "nfet_01v8"), "w": "0.42", "l": case.get("l", "0.15"),
             "ring": bool(case.get("ring", False))}
    entry.update({key: value for key, value in case.items() if key in ENTRY_KEYS})
    return entry


def drawn(case, path):
    options = {key: value for key, value in case.items() if key in DRAW_KEYS}
    for key in ("shift", "lift", "widths"):
        if key in options:
            options[key] = {int(index): value for index, value in options[key].items()}
    return draw(path, **options)


@pytest.mark.parametrize("case", LAYOUTS, ids=[case["name"] for case in LAYOUTS])
def test_layout_case(case, tmp_path):
    gds = drawn(case, tmp_path / "case.gds")
    results = proofs.prove_pair("case", entry_for(case), proofs.extract(gds))
    failed = sorted({result.proof for result in results if not result.passed})
    assert failed == sorted(case["fails"]), [result.line() for result in results]


def test_centroid_against_hand_calculation(tmp_path):
    # Units of 1350 nm pitch, gate 150 nm long from 300 nm into the unit, W 420 nm from y 0.
    # A sits in units 1 and 4, centres x 1725 and 5775; unit 1 drawn W 430, so by hand
    # x = (1725 * 430 + 5775 * 420) / 850 = 3167250 / 850, y = (215 * 430 + 210 * 420) / 850.
    gds = draw(tmp_path / "case.gds", widths={1: 430})
    extraction = proofs.extract(gds)
    proofs.classify(extraction.gates, split=False)
    halves = [gate.polygon for gate in extraction.gates if gate.role == "A"]
    assert proofs.centroid(halves) == (Fraction(3167250, 850), Fraction(180650, 850))


def test_centroid_one_step_is_exact(tmp_path):
    extraction = proofs.extract(draw(tmp_path / "case.gds", shift={1: 5}))
    proofs.classify(extraction.gates, split=False)
    centre_a = proofs.centroid(gate.polygon for gate in extraction.gates if gate.role == "A")
    centre_b = proofs.centroid(gate.polygon for gate in extraction.gates if gate.role == "B")
    assert centre_a[0] - centre_b[0] == Fraction(5, 2)


def test_centroid_one_step_up_is_exact(tmp_path):
    # one of the four A fingers 5 nm higher moves the centroid of A up by 5/4 nm
    extraction = proofs.extract(draw(tmp_path / "case.gds", row="DABBAD/DBAABD", lift={8: 5}))
    proofs.classify(extraction.gates, split=False)
    centre_a = proofs.centroid(gate.polygon for gate in extraction.gates if gate.role == "A")
    centre_b = proofs.centroid(gate.polygon for gate in extraction.gates if gate.role == "B")
    assert centre_a[0] == centre_b[0]
    assert centre_a[1] - centre_b[1] == Fraction(5, 4)


def test_rows_are_read_from_the_top(tmp_path):
    extraction = proofs.extract(draw(tmp_path / "case.gds", row="DBAABD/DABBAD"))
    proofs.classify(extraction.gates, split=False)
    rows = proofs.rows_of(extraction.gates)
    assert ["".join(gate.role for gate in row) for row in rows] == ["DBAABD", "DABBAD"]
    assert rows[0][0].box.bottom > rows[1][0].box.top


def test_missing_gds_fails(tmp_path):
    with pytest.raises(proofs.ProofError, match="no GDS"):
        proofs.extract(tmp_path / "none.gds")


def test_truncated_gds_fails(tmp_path):
    gds = draw(tmp_path / "case.gds")
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    with pytest.raises(proofs.ProofError, match="unreadable GDS"):
        proofs.extract(gds)


def write_sweep(folder, text):
    path = folder / "sweep.toml"
    path.write_text(text)
    return path


PAIR_ENTRY = '[[pair]]\nname = "case"\ndevice = "nfet_01v8"\nw = "0.42"\nl = "0.15"\n'


def run_main(tmp_path, sweep_text, **draw_options):
    build = tmp_path / "build"
    (build / "case").mkdir(parents=True)
    draw(build / "case" / "case.gds", **draw_options)
    sweep = write_sweep(tmp_path, sweep_text)
    return proofs.main(["--sweep", str(sweep), "--build", str(build), "case"])


def test_command_passes_on_a_good_cell(tmp_path, capsys):
    assert run_main(tmp_path, PAIR_ENTRY) == 0
    assert "0 failed" in capsys.readouterr().out


def test_command_fails_on_a_failed_proof(tmp_path, capsys):
    assert run_main(tmp_path, PAIR_ENTRY, shift={1: 5}) == 1
    assert "FAIL centroid  case: A at" in capsys.readouterr().out


def test_command_fails_on_a_missing_label(tmp_path, capsys):
    assert run_main(tmp_path, PAIR_ENTRY, labels={"DA", "GA", "GB", "S", "B", "DUM"}) == 1
    assert "label DB is missing" in capsys.readouterr().out


def test_command_fails_on_a_cell_without_sweep_entry(tmp_path, capsys):
    assert run_main(tmp_path, PAIR_ENTRY.replace('"case"', '"other"')) == 1
    assert "no entry in the sweep" in capsys.readouterr().out


def test_command_fails_on_a_garbled_sweep(tmp_path, capsys):
    assert run_main(tmp_path, "[[pair]\nname =") == 1
    assert "ERROR" in capsys.readouterr().out


def test_command_fails_on_a_missing_gds(tmp_path, capsys):
    sweep = write_sweep(tmp_path, PAIR_ENTRY)
    assert proofs.main(["--sweep", str(sweep), "--build", str(tmp_path / "none"), "case"]) == 1
    assert "no GDS" in capsys.readouterr().out


def test_abab_drawn_by_the_generator_fails(tmp_path, monkeypatch):
    # the order is read from the GDS, so a plan that draws ABAB is caught
    from rislay.primitives import pair

    monkeypatch.setattr(pair, "sequence", lambda units: "AB" * units)
    cell = pair.Pair("case", "nfet_01v8", "0.42", "0.15", nf=1, units=2)
    assert cell.row == "DABABD"
    cell.build(tmp_path)
    results = proofs.prove_pair("case", {"device": "nfet_01v8", "w": "0.42", "l": "0.15"},
                                proofs.extract(tmp_path / "case" / "case.gds"))
    failed = {result.proof for result in results if not result.passed}
    assert failed == {"centroid", "order"}
