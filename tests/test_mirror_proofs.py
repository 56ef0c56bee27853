import tomllib

import pytest

from conftest import CASES
from layouts import draw_mirror
from rislay import proofs
from rislay.primitives.mirror import sequence
from rislay.tech import SizeError

CASE_LIST = tomllib.loads((CASES / "proofs" / "mirror_layouts.toml").read_text())["case"]
DRAW_KEYS = {"row", "cascode_row", "shift", "cascode_shift", "cascode_grow", "polarity",
             "extra_cuts", "ring"}
ENTRY_KEYS = {"device", "cascode_l", "units", "ratio", "ring"}


def entry_for(case):
    entry = {"device": "nfet_01v8", "w": "0.42", "l": "0.15"}
    entry.update({key: value for key, value in case.items() if key in ENTRY_KEYS})
    return entry


def drawn(case, path):
    options = {key: value for key, value in case.items() if key in DRAW_KEYS}
    for key in ("shift", "cascode_shift", "cascode_grow"):
        if key in options:
            options[key] = {int(index): value for index, value in options[key].items()}
    return draw_mirror(path, **options)


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_mirror_case(case, tmp_path):
    gds = drawn(case, tmp_path / "case.gds")
    results = proofs.prove_mirror("case", entry_for(case), proofs.extract(gds))
    failed = sorted({result.proof for result in results if not result.passed})
    assert failed == sorted(case["fails"]), [result.line() for result in results]


def test_every_proof_runs_on_a_clean_mirror(tmp_path):
    results = proofs.prove_mirror("case", entry_for({}), proofs.extract(draw_mirror(tmp_path / "case.gds")))
    names = [result.proof for result in results]
    assert names.count("size") == names.count("centroid") == 2
    assert names.count("vias") == 2
    assert {"labels", "nets", "device", "fingers", "dummies", "order", "stack"} <= set(names)


def test_missing_label_fails(tmp_path):
    gds = draw_mirror(tmp_path / "case.gds", labels={"DA", "DB", "XA", "G", "GC", "S", "B", "DUM"})
    with pytest.raises(proofs.ProofError, match="label XB is missing"):
        proofs.prove_mirror("case", entry_for({}), proofs.extract(gds))


# the requested row, held apart from the generator's own

@pytest.mark.parametrize("units, ratio, row", [
    (2, 1, "ABBA"),
    (1, 2, "BAB"),
    (2, 2, "BABBAB"),
    (1, 4, "BBABB"),
    (4, 1, "ABABBABA"),
    (3, 2, "BABBABBAB"),
    (2, 3, "BABBBBAB"),
])
def test_requested_rows(units, ratio, row):
    assert proofs.mirror_order(units, ratio) == row
    assert sequence(units, ratio) == row


def test_generator_and_proof_agree_on_every_small_row():
    for units in range(1, 9):
        for ratio in range(1, 7):
            if units % 2 and units * ratio % 2:
                continue
            row = proofs.mirror_order(units, ratio)
            assert row == row[::-1]
            assert (row.count("A"), row.count("B")) == (units, units * ratio)
            assert sequence(units, ratio) == row


@pytest.mark.parametrize("units, ratio", [(1, 1), (3, 1), (1, 3), (3, 5)])
def test_two_odd_counts_have_no_row(units, ratio):
    with pytest.raises(proofs.ProofError, match="two odd counts"):
        proofs.mirror_order(units, ratio)
    with pytest.raises(SizeError, match="two odd counts"):
        sequence(units, ratio)


def test_abab_drawn_by_the_generator_fails(tmp_path, monkeypatch):
    # the order is read from the GDS, so a generator that draws ABAB is caught
    from rislay.primitives import mirror

    monkeypatch.setattr(mirror, "sequence", lambda units, ratio: "AB" * units)
    cell = mirror.CascodeMirror("case", "nfet_01v8", "0.42", "0.15", units=2)
    assert cell.row == "DABABD"
    cell.build(tmp_path)
    results = proofs.prove_mirror("case", {"device": "nfet_01v8", "w": "0.42", "l": "0.15"},
                                  proofs.extract(tmp_path / "case" / "case.gds"))
    failed = {result.proof for result in results if not result.passed}
    assert failed == {"centroid", "order"}


# the command line

MIRROR_ENTRY = ('[[mirror]]\nname = "case"\ndevice = "nfet_01v8"\nw = "0.42"\nl = "0.15"\n'
                'units = 1\nratio = 2\n')


def run_main(tmp_path, sweep_text, **draw_options):
    build = tmp_path / "build"
    (build / "case").mkdir(parents=True)
    draw_mirror(build / "case" / "case.gds", **draw_options)
    sweep = tmp_path / "sweep.toml"
    sweep.write_text(sweep_text)
    return proofs.main(["--sweep", str(sweep), "--build", str(build), "case"])


def test_command_passes_on_a_good_mirror(tmp_path, capsys):
    assert run_main(tmp_path, MIRROR_ENTRY, row="DBABD") == 0
    assert "0 failed" in capsys.readouterr().out


def test_command_fails_on_a_shifted_unit(tmp_path, capsys):
    assert run_main(tmp_path, MIRROR_ENTRY, row="DBABD", shift={2: 5}) == 1
    assert "FAIL centroid  case: mirror A at" in capsys.readouterr().out


def test_command_fails_on_an_entry_with_no_row(tmp_path, capsys):
    assert run_main(tmp_path, MIRROR_ENTRY.replace("ratio = 2", "ratio = 3"), row="DBABD") == 1
    assert "ERROR case" in capsys.readouterr().out


def test_command_fails_on_a_garbled_entry(tmp_path, capsys):
    assert run_main(tmp_path, MIRROR_ENTRY.replace('w = "0.42"', 'w = "wide"'), row="DBABD") == 1
    assert "sweep entry unusable" in capsys.readouterr().out
