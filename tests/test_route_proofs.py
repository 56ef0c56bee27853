import tomllib

import pytest

from conftest import CASES, need, read, region
from route_layouts import draw, entry
from rislay import proofs
from rislay.primitives.shield import ShieldedRoute

CASES_ROUTE = [case for name in ("routes.toml", "routes_corners.toml")
               for case in tomllib.loads((CASES / "proofs" / name).read_text())["case"]]
DRAW_KEYS = {"signal_gap", "width", "plate_gap", "plate_top", "short", "sig_label_x", "plate_hole"}


def shape_of(case):
    return case.get("shape", "bend" if case.get("bend") else "straight")


def drawn(case, path):
    options = {key: value for key, value in case.items() if key in DRAW_KEYS}
    options["shape"] = shape_of(case)
    options["missing"] = [tuple(item) for item in case.get("missing", [])]
    options["shift"] = {(side, number): dx for side, number, dx in case.get("shift", [])}
    options["metal"] = [tuple(item) for item in case.get("metal", [])]
    return draw(path, **options)


def failed(gds, shape="straight"):
    results = proofs.prove_route("case", entry(shape), proofs.extract_route(gds, 3))
    return sorted({result.proof for result in results if not result.passed}), results


@pytest.mark.parametrize("case", CASES_ROUTE, ids=[case["name"] for case in CASES_ROUTE])
def test_layout_case(case, tmp_path):
    gds = drawn(case, tmp_path / "case.gds")
    found, results = failed(gds, shape_of(case))
    assert found == sorted(case["fails"]), [result.line() for result in results]


def test_every_route_proof_runs(tmp_path):
    _, results = failed(draw(tmp_path / "case.gds"))
    assert [result.proof for result in results] == ["labels", "signal", "isolation", "shield",
                                                     "gap", "plate", "stitches"]


@pytest.mark.parametrize("shape", ["two_bends", "three_bends"])
def test_stitch_proof_sees_every_corner(shape, tmp_path):
    _, results = failed(draw(tmp_path / "case.gds", shape=shape), shape)
    stitches = next(result for result in results if result.proof == "stitches")
    # stitches from 1000 nm in, a pitch apart, on lines of 22000 and 22000 nm, or
    # 24770 and 27230 nm
    counts = {"two_bends": "11 and 11", "three_bends": "12 and 14"}[shape]
    assert stitches.passed and stitches.detail.startswith(f"{counts} via2 stitches"), stitches.line()


@pytest.mark.parametrize("label", ["SIG", "SHIELD"])
def test_missing_label_fails(label, tmp_path):
    other = "SHIELD" if label == "SIG" else "SIG"
    gds = draw(tmp_path / "case.gds", labels=(other,))
    with pytest.raises(proofs.ProofError, match=f"label {label} is missing"):
        proofs.extract_route(gds, 3)


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(proofs.ProofError, match="no route metal"):
        proofs.extract_route(draw(tmp_path / "case.gds"), 5)


def write_build(tmp_path, sweep_text, **options):
    build = tmp_path / "build"
    (build / "case").mkdir(parents=True)
    draw(build / "case" / "case.gds", **options)
    sweep = tmp_path / "sweep.toml"
    sweep.write_text(sweep_text)
    return ["--sweep", str(sweep), "--build", str(build), "case"]


ROUTE_ENTRY = ('[[route]]\nname = "case"\nlayer = 3\nwidth = "0.3"\nspace = "0.3"\n'
               'shield_width = "0.33"\npitch = "2"\npath = [["0", "0"], ["20", "0"]]\n')


def test_command_passes_on_a_good_route(tmp_path, capsys):
    assert proofs.main(write_build(tmp_path, ROUTE_ENTRY)) == 0
    assert "7 proofs run, 0 failed" in capsys.readouterr().out


def test_command_fails_on_a_short(tmp_path, capsys):
    assert proofs.main(write_build(tmp_path, ROUTE_ENTRY, short=True)) == 1
    assert "FAIL isolation case: SIG and SHIELD are one net" in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [
    ('path = [["0", "0"], ["20", "0"]]', 'path = [["0", "0"]]'),
    ('path = [["0", "0"], ["20", "0"]]', 'path = [0, 20]'),
    ('path = [["0", "0"], ["20", "0"]]', 'path = [["0", "0"], ["20", "0"], ["20"]]'),
    ('path = [["0", "0"], ["20", "0"]]', 'path = [["0", "0"], ["20", "0"], ["20", "0"]]'),
    ('path = [["0", "0"], ["20", "0"]]', 'path = [["0", "0"], ["20", "0"], ["25", "5"]]'),
    ('path = [["0", "0"], ["20", "0"]]', 'path = [["0", "0"], ["20", "0"], ["20", "5"], ["20", "9"]]'),
    ('path = [["0", "0"], ["20", "0"]]', 'path = [["0", "0"], ["20", "0"], ["10", "0"]]'),
    ('pitch = "2"', 'pitch = "2.0001"'),
    ('layer = 3', 'layer = 7'),
    ('width = "0.3"\n', ''),
])
def test_command_fails_on_an_unusable_entry(old, new, tmp_path, capsys):
    assert old in ROUTE_ENTRY
    assert proofs.main(write_build(tmp_path, ROUTE_ENTRY.replace(old, new))) == 1
    assert "ERROR case" in capsys.readouterr().out


@pytest.mark.parametrize("layer, path", [
    (2, [["0", "0"], ["6", "0"], ["6", "-5"]]),
    (3, [["0", "0"], ["0", "-7"]]),
    (4, [["2", "3"], ["-6", "3"], ["-6", "9"]]),
    (2, [["0", "0"], ["6", "0"], ["6", "1.24"], ["0", "1.24"]]),
    (3, [["0", "0"], ["10", "0"], ["10", "1.56"], ["20", "1.56"]]),
    (3, [["0", "0"], ["8", "0"], ["8", "6"], ["2", "6"], ["2", "12"]]),
    (4, [["0", "0"], ["0", "8"], ["-5", "8"], ["-5", "3"], ["-1.5", "3"]]),
])
def test_built_routes_pass_every_proof(layer, path, tmp_path):
    need("magic")
    sizes = {2: ("0.14", "0.14", "0.26", "0.64"), 3: ("0.3", "0.3", "0.33", "0.8"),
             4: ("0.3", "0.3", "0.33", "0.8")}[layer]
    width, space, shield, pitch = sizes
    cell = ShieldedRoute("case", layer, width, space, shield, pitch, path)
    gds = cell.build(tmp_path)
    request = {"layer": layer, "width": width, "space": space, "shield_width": shield,
               "pitch": pitch, "path": path}
    results = proofs.prove_route("case", request, proofs.extract_route(gds, layer))
    assert all(result.passed for result in results), [result.line() for result in results]


def test_built_route_with_another_pitch_fails(tmp_path):
    # the proof reads the pitch from the sweep, not from the drawing
    need("magic")
    path = [["0", "0"], ["10", "0"]]
    gds = ShieldedRoute("case", 3, "0.3", "0.3", "0.33", "1", path).build(tmp_path)
    request = {"layer": 3, "width": "0.3", "space": "0.3", "shield_width": "0.33",
               "pitch": "2", "path": path}
    results = proofs.prove_route("case", request, proofs.extract_route(gds, 3))
    assert [result.proof for result in results if not result.passed] == ["stitches"]


@pytest.mark.parametrize("shape", ["two_bends", "three_bends"])
def test_hand_drawing_is_the_generator_s(shape, tmp_path):
    # both sides of the proofs agree on where the strips go round each corner
    need("magic")
    sizes = entry(shape)
    cell = ShieldedRoute("case", 3, sizes["width"], sizes["space"], sizes["shield_width"],
                         sizes["pitch"], sizes["path"])
    built, built_top = read(cell.build(tmp_path / "built"))
    drawing, drawing_top = read(draw(tmp_path / "case.gds", shape=shape))
    for name in ("met3", "met2"):
        assert (region(built, built_top, name) ^ region(drawing, drawing_top, name)).is_empty(), name
