import importlib.util
import math
import time
import tomllib

import numpy as np
import pytest

from conftest import ROOT, bare, export, simulate, stand_in

spec = importlib.util.spec_from_file_location("check", ROOT / "design" / "ota_fc" / "check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

REJECTION = ["out_cm_error_mv", "dm_gain_60hz_db", "dm_gain_1khz_db", "cm_to_dm_db", "supply_to_dm_db",
             "cmrr_db", "psrr_db"]
THD = ["thd_pct", "out_vpp"]
GM = 100e-6
P2 = 15e6

pytestmark = pytest.mark.ota_bench


def limit(row, key):
    with open(ROOT / "signoff" / "ota.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(item[key] for item in rows if item["name"] == row)


def numpy_thd(path, frequency=1e3, last=9, points=1000):
    """THD in % of harmonics 2 to last over the final period of a wrdata file of time and value."""
    if not path.is_file():
        raise ValueError(f"no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"garbled {path.name}: {error}") from None
    if data.shape[1] != 2 or not np.isfinite(data).all():
        raise ValueError(f"{path.name} is not two columns of numbers")
    times, values = data[:, 0], data[:, 1]
    period = 1 / frequency
    if np.any(np.diff(times) <= 0) or times[-1] - times[0] < period:
        raise ValueError(f"{path.name} does not hold one whole period in time order")
    grid = times[-1] - period + np.arange(points) * period / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, times, values)))
    return 100 * math.sqrt(np.sum(spectrum[2:last + 1] ** 2)) / spectrum[1]


# rejection on the stand-in, whose CMRR is 1/cmdm and PSRR gm / gdd / |1 + j f/p2|

@pytest.mark.parametrize("past", [-0.2, 0.2])
def test_rejection_on_the_stand_in_against_the_closed_form(tmp_path, past):
    cmrr = limit("cmrr", "min") + past
    psrr = limit("psrr", "min") + past
    cmdm = 10 ** (-cmrr / 20)
    gdd = GM * 10 ** (-psrr / 20)
    found = check.figures(bare(tmp_path, stand_in(cmdm=cmdm, gdd=gdd), "rejection.sp"), REJECTION)
    hand_psrr = 20 * math.log10(GM / gdd) - 10 * math.log10(1 + (1e3 / P2) ** 2)
    print(f"stand-in: {found}; by hand {cmrr:.3f} and {hand_psrr:.3f} dB")
    assert found["cmrr_db"] == pytest.approx(cmrr, abs=0.5)
    assert found["psrr_db"] == pytest.approx(hand_psrr, abs=0.5)
    assert (found["cmrr_db"] >= limit("cmrr", "min")) == (past > 0)
    assert (found["psrr_db"] >= limit("psrr", "min")) == (past > 0)


def test_rejection_of_the_matched_stand_in_stays_finite(tmp_path):
    # no conversion at all, so the floor of 1e-12 sets both gains; db(0) would leave them unprinted
    found = check.figures(bare(tmp_path, stand_in(), "rejection.sp"), REJECTION)
    assert found["cm_to_dm_db"] == pytest.approx(-240, abs=0.01)
    assert found["supply_to_dm_db"] == pytest.approx(-240, abs=0.01)
    assert 300 < found["cmrr_db"] < 330 and 300 < found["psrr_db"] < 330


def test_rejection_without_a_common_mode_drive_fails_the_row(tmp_path):
    # dividing by an input of rounding noise reads as a huge conversion gain, never a pass
    drive = "alter vdriven acphase=0\nalter vdrivep acmag=1\nalter vdriven acmag=1\n"
    log = bare(tmp_path, stand_in(cmdm=1e-4, gdd=10e-9), "rejection.sp", plants=[(drive, "")])
    found = check.figures(log, ["cmrr_db", "psrr_db"])
    print(f"stand-in without its common-mode drive: {found}")
    assert found["cmrr_db"] < limit("cmrr", "min")
    assert found["psrr_db"] == pytest.approx(80, abs=0.01)


def test_rejection_without_the_supply_ripple_prints_no_psrr(tmp_path):
    log = bare(tmp_path, stand_in(cmdm=1e-4, gdd=10e-9), "rejection.sp", plants=[("alter vripple acmag=1\n", "")])
    assert check.figures(log, ["cmrr_db"])["cmrr_db"] == pytest.approx(80, abs=0.01)
    with pytest.raises(check.CheckError, match="0 lines of psrr_db"):
        check.figures(log, ["psrr_db"])


# THD of a third harmonic planted in the drive of the stand-in, which is linear

def planted(ratio):
    """Plants for thd.sp: a third harmonic at ratio times the fundamental of each drive."""
    return [
        ("vsigp sigp vcm dc 0 ac 0.5 sin(0 2.5m 1k)",
         "vsigp sigp thirdp dc 0 ac 0.5 sin(0 2.5m 1k)\nvthirdp thirdp vcm dc 0 sin(0 0 3k)"),
        ("vsign sign vcm dc 0 ac 0.5 180 sin(0 -2.5m 1k)",
         "vsign sign thirdn dc 0 ac 0.5 180 sin(0 -2.5m 1k)\nvthirdn thirdn vcm dc 0 sin(0 0 3k)"),
        ("alter @vsign[sin] = [ 0 $&low 1k ]\n",
         "alter @vsign[sin] = [ 0 $&low 1k ]\n"
         f"let third = {ratio} * side\nlet third_low = -third\n"
         "alter @vthirdp[sin] = [ 0 $&third 3k ]\nalter @vthirdn[sin] = [ 0 $&third_low 3k ]\n"),
    ]


@pytest.mark.parametrize("past", [-0.02, 0.02])
def test_thd_reads_a_planted_third_harmonic(tmp_path, past):
    # the stand-in's closed-loop gain at 3 kHz is within 0.1% of that at 1 kHz
    ratio = limit("thd", "max") * (1 + past) / 100
    found = check.figures(simulate(tmp_path, stand_in(), "thd.sp", "tt", 27, 1.6, plants=planted(ratio)), THD)
    by_numpy = numpy_thd(tmp_path / "thd_waveform.txt")
    print(f"stand-in: {found}, numpy {by_numpy:.5f} %, planted {100 * ratio:.5f} %")
    assert found["thd_pct"] == pytest.approx(100 * ratio, rel=0.005)
    assert by_numpy == pytest.approx(found["thd_pct"], rel=0.005)
    assert found["out_vpp"] == pytest.approx(1.0, rel=0.005)
    assert (found["thd_pct"] <= limit("thd", "max")) == (past < 0)


def test_thd_without_a_whole_period_fails(tmp_path):
    log = simulate(tmp_path, stand_in(), "thd.sp", "tt", 27, 1.6,
                   plants=[("tran 2u 2m 0.9m", "tran 2u 0.8m 0.5m")])
    with pytest.raises(check.CheckError, match="0 lines of thd_pct"):
        check.figures(log, THD)


@pytest.mark.parametrize("text, words", [
    (None, "no thd_waveform.txt"),
    ("0 0.1\n1e-3 x\n", "garbled"),
    ("0 0.1 0.2\n1e-3 0.1 0.2\n", "not two columns"),
    ("0 0.1\n1e-4 0.2\n", "one whole period"),
    ("0 0.1\n1e-3 nan\n", "not two columns"),
])
def test_numpy_thd_refuses_a_missing_or_garbled_waveform(tmp_path, text, words):
    path = tmp_path / "thd_waveform.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=words):
        numpy_thd(path)


# the OTA itself: ngspice's Fourier against numpy on the same waveform

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return export(tmp_path_factory.mktemp("export"), simulation=True)


def test_thd_fourier_against_numpy_at_the_low_supply(netlist, tmp_path):
    start = time.monotonic()
    found = check.figures(simulate(tmp_path, netlist, "thd.sp", "tt", 27, 1.6), THD)
    seconds = time.monotonic() - start
    by_numpy = numpy_thd(tmp_path / "thd_waveform.txt")
    print(f"tt, 27 C, 1.6 V: {found}, numpy {by_numpy:.5f} %, {seconds:.1f} s")
    assert found["thd_pct"] == pytest.approx(by_numpy, rel=0.10)
    assert found["out_vpp"] == pytest.approx(1.0, rel=0.01)
