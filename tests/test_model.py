# ==========================================================================
# test_model.py    tests of the model and its bench's readers
# ==========================================================================
import math
import os

import numpy as np
import pytest

from kazmix import measure as ms
from kazmix import model as md
from kazmix import model_bench as mb


# ---- gain chain -------------------------------------------------------------------------------

def test_match_transfer_of_a_divider():
    # series za then shunt zb, loaded by y: v2 / v1 = zp / (za + zp), zp = zb || 1/y
    za, zb, y = 10 + 20j, 50 - 30j, 0.01 + 0.02j
    zp = 1 / (1 / zb + y)
    h = md.match_transfer(za + zb, zb, zb, zb, y)
    assert h == pytest.approx(zp / (za + zp), rel=1e-12)
    assert md.input_impedance(za + zb, zb, zb, zb, y) == pytest.approx(za + zp, rel=1e-12)


def test_conversion_gain_hand_case():
    # 0.9 port to bases, 15 mS bases to IF current, 200 ohm IF load: 2.7, 8.63 dB
    cg = md.conversion_gain(0.9, 15e-3, 200.0)
    assert md.db20(cg) == pytest.approx(20 * math.log10(2.7), abs=1e-9)
    assert md.db20(md.conversion_gain(0.9, 7.5e-3, 200.0)) == pytest.approx(8.627 - 6.021, abs=0.01)


def test_source_emf_matches_the_fixture():
    # fixture: a side sqrt(0.8 P_mW) / 2, so the differential EMF is sqrt(0.8 P_mW)
    assert md.source_emf(-40) == pytest.approx(math.sqrt(0.8 * 1e-4), rel=1e-12)


def test_lo_interpolation_exact_on_a_parabola():
    amps = np.array([0.3, 0.4, 0.5])
    vals = 1 + 2 * amps - 3 * amps ** 2
    assert md.at_lo(amps, vals, 0.45) == pytest.approx(1 + 0.9 - 3 * 0.2025, rel=1e-9)
    assert md.at_lo(amps[::-1], vals[::-1], 0.45) == pytest.approx(1 + 0.9 - 3 * 0.2025, rel=1e-9)


def test_edge_moved_to_the_swing():
    # the edge's LO law is the centre's scaled by 0.8 e^(j 0.3): read at 0.42 V, moved to 0.47 V
    amps = np.array([0.3, 0.45, 0.6])

    def law(a):
        return (1 + 2 * a - 3 * a ** 2) + 1j * (0.5 - a + a ** 2)
    edge = 0.8 * np.exp(0.3j)
    moved = md.moved_to_swing(edge * law(0.42), 0.42, amps, law(amps), 0.47)
    assert moved == pytest.approx(edge * law(0.47), rel=1e-9)
    assert abs(moved - edge * law(0.42) * law(0.42) / law(0.47)) > 1e-3


def test_band_interpolation_magnitude_and_phase():
    f = np.array([76e9, 79e9, 80.5e9])
    v = np.array([1.0, 2.0, 1.5]) * np.exp(1j * np.radians([10, 20, 25]))
    assert md.over_band(f, v, 79e9) == pytest.approx(v[1], rel=1e-9)


def test_band_interpolation_between_points():
    # magnitude and phase each a parabola in f: exact between the points; the phase passes
    # 180 deg between 79 and 81 GHz, so it must be unwrapped before the fit
    band = np.array(mb.BAND)

    def magnitude(f):
        x = (f - 79e9) / 1e9
        return 1.5 + 0.05 * x - 0.02 * x ** 2

    def phase(f):
        x = (f - 79e9) / 1e9
        return np.radians(175.0 + 8.0 * x - 1.5 * x ** 2)

    def real(f):
        x = (f - 79e9) / 1e9
        return 3.0 - 0.2 * x + 0.05 * x ** 2

    values = magnitude(band) * np.exp(1j * phase(band))
    for f in (77.5e9, 80e9):
        expect = magnitude(f) * np.exp(1j * phase(f))
        assert md.over_band(band, values, f) == pytest.approx(expect, rel=1e-9)
        assert md.over_band(band, real(band), f) == pytest.approx(real(f), rel=1e-9)


def test_side_load_of_a_per_pin_load():
    # 20 fF and 1 mS on each pin, driven +v/2 and -v/2
    f = 78.5e9
    pin = 1e-3 + 2j * math.pi * f * 20e-15
    v_p, v_n = 0.15, -0.15
    i_d = (pin * v_p - pin * v_n) / 2
    capacitance, conductance = mb.side_load(i_d / (v_p - v_n), f)
    assert capacitance == pytest.approx(20e-15, rel=1e-9, abs=0)
    assert conductance == pytest.approx(1e-3, rel=1e-9)


# ---- core run readers -------------------------------------------------------------------------

STEP = 0.25e-12
CORE_COLUMNS = ("time", "rf", "irf", "lo", "ilo", "ifi", "ifq", "iifi", "iifq", "iq", "ivss",
                "tail", "vgbi", "vgbq")
# the figures of a synthetic core run; phases away from 0 and 180 deg, so a conjugate shows
CORE = {"rf": 4e-3, "rf_phase": math.radians(50.0),
        "g_i": 12e-3 * np.exp(1j * math.radians(35.0)),
        "g_q": 11e-3 * np.exp(1j * math.radians(-55.0)),
        "y_in": 16e-3 * np.exp(1j * math.radians(60.0)),
        "lo_amp": 0.45, "y_lo": 9e-3 * np.exp(1j * math.radians(35.0)),
        "i_quad": 1.8e-3, "i_gm": 2.5e-3, "v_tail": 0.62,
        "offset_i": 4e-3, "offset_q": -3e-3, "vgb": 0.95}


def cosine(t, f, phasor):
    """Re(phasor exp(j 2 pi f t)): the waveform of a tone's complex amplitude."""
    return np.abs(phasor) * np.cos(2 * np.pi * f * t + np.angle(phasor))


def core_file(path, f_rf, f_lo, sideband=1, drift_per_ns=0.0, omit=()):
    """A core run, steady from t = 0, with the figures of CORE. The IF carries phase
    sideband * rf_phase (the LO's is zero); the I current can grow by drift_per_ns."""
    t = STEP * np.arange(int(round(4.25e-9 / STEP)) + 1)
    f_if = abs(f_rf - f_lo)
    rf = CORE["rf"] * np.exp(1j * CORE["rf_phase"])
    if_drive = CORE["rf"] * np.exp(1j * sideband * CORE["rf_phase"])
    # feedthrough on other grid tones (DC, LO, RF, the IF's second), which the reader skips
    leak = (20e-6 + cosine(t, f_lo, 30e-6j) + cosine(t, f_rf, 10e-6) + cosine(t, 2 * f_if, 5e-6))
    columns = {
        "time": t,
        "rf": cosine(t, f_rf, rf),
        "irf": cosine(t, f_rf, CORE["y_in"] * rf),
        "lo": cosine(t, f_lo, CORE["lo_amp"]),
        "ilo": cosine(t, f_lo, CORE["y_lo"] * CORE["lo_amp"]),
        "ifi": np.full_like(t, CORE["offset_i"]) + cosine(t, f_if, 0.1),
        "ifq": np.full_like(t, CORE["offset_q"]) + cosine(t, f_if, -0.1j),
        "iifi": (cosine(t, f_if, CORE["g_i"] * if_drive) + leak) * (1 + drift_per_ns * t / 1e-9),
        "iifq": cosine(t, f_if, CORE["g_q"] * if_drive) + leak,
        "iq": np.full_like(t, -CORE["i_quad"]) + cosine(t, 2 * f_lo, 50e-6),
        "ivss": np.full_like(t, 4 * CORE["i_gm"]) + cosine(t, 2 * f_rf, 20e-6),
        "tail": np.full_like(t, CORE["v_tail"]) + cosine(t, 2 * f_lo, 0.02),
        "vgbi": np.full_like(t, CORE["vgb"]),
        "vgbq": np.full_like(t, CORE["vgb"] + 0.02),
    }
    names = [n for n in CORE_COLUMNS if n not in omit]
    np.savetxt(path / "m_core.txt", np.column_stack([columns[n] for n in names]), fmt="%.10e",
               header=" ".join(names), comments="")


@pytest.mark.parametrize("f_rf, f_lo", [(79e9, 78.5e9), (81e9, 80.5e9), (80.5e9, 78.5e9)])
def test_core_figures_known_answers(tmp_path, f_rf, f_lo):
    core_file(tmp_path, f_rf, f_lo)
    fig = mb.core_figures(str(tmp_path), f_rf, f_lo)
    for key in ("g_i", "g_q", "y_in", "y_lo"):
        assert fig[key] == pytest.approx(CORE[key], rel=1e-3), key
        assert fig[key] != pytest.approx(np.conj(CORE[key]), rel=0.1), key
    # ivss carries four transconductor sides, iq the quads' current into the core as negative
    for key in ("lo_amp", "i_quad", "i_gm", "v_tail", "offset_i", "offset_q"):
        assert fig[key] == pytest.approx(CORE[key], rel=1e-3), key


def test_core_reads_the_upper_sideband(tmp_path):
    for f_rf, f_lo in ((78.5e9, 79e9), (79e9, 79e9)):
        with pytest.raises(mb.BenchError):
            mb.core_figures(str(tmp_path), f_rf, f_lo)
    for f in mb.BAND:
        assert mb.lo_of(f) == pytest.approx(f - 0.5e9, abs=1.0)
    core_file(tmp_path, 79e9, 78.5e9)
    upper = mb.core_figures(str(tmp_path), 79e9, 78.5e9)["g_i"]
    assert upper == pytest.approx(CORE["g_i"], rel=1e-3)
    # the lower sideband's IF phase is theta - rf_phase: G exp(-2 j rf_phase), 100 deg away
    core_file(tmp_path, 79e9, 78.5e9, sideband=-1)
    lower = mb.core_figures(str(tmp_path), 79e9, 78.5e9)["g_i"]
    assert lower == pytest.approx(CORE["g_i"] * np.exp(-2j * CORE["rf_phase"]), rel=1e-3)
    assert lower != pytest.approx(upper, rel=0.1)


# ---- compression ------------------------------------------------------------------------------

def test_compression_of_a_clipping_quad():
    # a linear transconductor into a quad of 1 mA: no drop until the signal current reaches it
    v = np.linspace(-0.3, 0.3, 61)
    sw = md.quad_current(v, 0.04 * v, 1e-3, 1.0)
    assert md.gain_drop_db(sw, 1e-3, 0.02) == pytest.approx(0.0, abs=1e-6)
    # at 0.05 V the swing is 2 mA, twice the quad current: past 1 mA one pair is off and the
    # difference grows at half the slope, so the fundamental is (1 + c) / 2 of the linear one,
    # c that of a sine clipped at half its amplitude
    x = 0.5
    c = (2 / math.pi) * (math.asin(x) + x * math.sqrt(1 - x * x))
    assert md.gain_drop_db(sw, 1e-3, 0.05) == pytest.approx(-20 * math.log10((1 + c) / 2), abs=0.01)


def test_compression_of_a_tanh_pair():
    # third-order: drop in dB about 20 log10(1 - (a / 2 Vt)^2 / 4 ... ): compare with the series
    vt = 0.02585
    v = np.linspace(-0.3, 0.3, 601)
    sw = md.quad_current(v, 1e-3 * np.tanh(v / (2 * vt)), 1.0, 1.0)
    a = 0.01
    x = a / (2 * vt)
    expect = -20 * math.log10(1 - x * x / 4)
    assert md.gain_drop_db(sw, 1e-4, a) == pytest.approx(expect, rel=0.05)


def test_tail_efficiency():
    assert md.tail_efficiency(20e-3, 40e-3) == pytest.approx(math.pi / 4, rel=1e-12)
    with pytest.raises(md.ModelError):
        md.tail_efficiency(20e-3, 0.0)


# ---- I/Q, image rejection and the chirp -------------------------------------------------------

def test_iq_relation_and_imbalance():
    i = 1.0 + 0j
    q = 10 ** (0.3 / 20) * np.exp(-1j * math.radians(88.0))
    rho, delta = md.iq_relation(i, q)
    assert delta == pytest.approx(88.0, abs=1e-9)
    assert md.iq_imbalance(rho, delta) == pytest.approx((0.3, 2.0), abs=1e-9)
    assert md.iq_imbalance(*md.iq_relation(i, -q))[1] == pytest.approx(178.0, abs=1e-9)


def test_image_rejection_known_imbalance():
    # 0.3 dB and 2 deg: 32.2 dB by the formula; the small-error form 4 / (eps^2 + phi^2) agrees
    rho = 10 ** (0.3 / 20)
    irr = md.image_rejection_db(rho, 2.0)
    assert irr == pytest.approx(32.2, abs=0.05)
    small = 10 * math.log10(4 / ((rho - 1) ** 2 + math.radians(2.0) ** 2))
    assert irr == pytest.approx(small, abs=0.1)
    assert md.image_rejection_db(10 ** (0.4 / 20), 3.0) == pytest.approx(29.2, abs=0.1)
    assert md.image_rejection_db(1.0, 180.0) < -100


def test_range_formula():
    assert md.range_from_beat(20e6, 4e9, 40e-6) == pytest.approx(40e-6 * md.C_LIGHT * 20e6 / 8e9, rel=1e-12)
    assert md.range_from_beat(md.beat_frequency(30.0, 4e9, 40e-6), 4e9, 40e-6) == pytest.approx(30.0, rel=1e-12)
    assert md.beat_frequency(30.0, 4e9, 40e-6) == pytest.approx(20.0138e6, rel=1e-4)


def flat(f):
    return np.full(np.shape(f), 2.0 + 1.0j)


def test_chirp_finds_a_target_between_bins():
    p = md.CHIRP
    assert (p["range"] / (md.C_LIGHT / (2 * p["bandwidth"]))) % 1 == pytest.approx(0.5, abs=1e-6)
    r, _, _ = mb.chirp_with_relation(flat, 1.0, 90.0, (0.0, 0.0), 0.0)
    assert abs(r - p["range"]) < 0.01


def test_chirp_with_q_inverted_finds_the_image():
    r, _, _ = mb.chirp_with_relation(flat, 1.0, -90.0, (0.0, 0.0), 0.0)
    assert r == pytest.approx(-md.CHIRP["range"], abs=0.01)


def test_chirp_sideband_sets_the_sign_of_the_range():
    r, _, _ = mb.chirp_with_relation(flat, 1.0, 90.0, (0.0, 0.0), 0.0)
    assert abs(r - md.CHIRP["range"]) < 0.01
    # Q inverted, or the sideband swapped: the image, at minus the range
    r, _, _ = mb.chirp_with_relation(flat, 1.0, -90.0, (0.0, 0.0), 0.0)
    assert r < 0 and abs(abs(r) - md.CHIRP["range"]) < 0.05


def test_chirp_reads_the_group_delay():
    # a delay tau in the chain, c(f) = e^(-j 2 pi f tau), moves the range by c tau / 2: 15 mm
    # for 100 ps; its conjugate, a swapped sideband's, by -15 mm
    tau = 100e-12
    flat_range, _, _ = mb.chirp_with_relation(flat, 1.0, 90.0, (0.0, 0.0), 0.0)

    def delayed(f):
        return np.exp(-2j * np.pi * np.asarray(f) * tau)

    def conjugate(f):
        return np.conj(delayed(f))
    r, _, _ = mb.chirp_with_relation(delayed, 1.0, 90.0, (0.0, 0.0), 0.0)
    assert r - flat_range == pytest.approx(md.C_LIGHT * tau / 2, abs=2e-3)
    r, _, _ = mb.chirp_with_relation(conjugate, 1.0, 90.0, (0.0, 0.0), 0.0)
    assert r - flat_range == pytest.approx(-md.C_LIGHT * tau / 2, abs=2e-3)


def test_chirp_with_offset_noise_and_imbalance():
    r, _, _ = mb.chirp_with_relation(flat, 10 ** (0.4 / 20), 93.0, (5e-3, -3e-3), 1e-17)
    assert abs(r - md.CHIRP["range"]) < 0.0375
    r, f, spec = mb.chirp_with_relation(flat, 10 ** (0.4 / 20), 93.0, (0.0, 0.0), 0.0)
    f_b = md.beat_frequency(md.CHIRP["range"], md.CHIRP["bandwidth"], md.CHIRP["duration"])
    image = spec[np.argmin(np.abs(f + f_b))] / spec.max()
    assert 20 * math.log10(image) == pytest.approx(-29.2, abs=0.3)


def conv_file(path, q_lag):
    # a settled conversion run: I 6 dB, Q 5 dB, Q lagging I by q_lag at the IF
    t = np.arange(0.0, ms.SETTLE_S + 2 * ms.WINDOW_S + 0.05e-12, 0.1e-12)
    rf = 0.0045
    cols = {"time": t, "rf": rf * np.cos(2 * np.pi * 79e9 * t),
            "ifi": rf * 10 ** (6 / 20) * np.cos(2 * np.pi * 0.5e9 * t + 0.3),
            "ifq": rf * 10 ** (5 / 20) * np.cos(2 * np.pi * 0.5e9 * t + 0.3 - math.radians(q_lag)),
            "p": np.full_like(t, 0.06), "vgbi": np.full_like(t, 1.0), "vgbq": np.full_like(t, 1.0)}
    with open(path / "conv.txt", "w") as fh:
        fh.write(" ".join(cols) + "\n")
        for k in range(len(t)):
            fh.write(" ".join(f"{cols[c][k]:.12e}" for c in cols) + "\n")


def test_inverted_q_reaches_the_chirp_through_the_conversion_run(tmp_path):
    conv_file(tmp_path, 90.0)
    gi, gq, rho, delta = mb.circuit_iq(str(tmp_path))
    assert (gi, gq) == pytest.approx((6.0, 5.0), abs=0.01)
    assert abs(mb.chirp_with_relation(flat, rho, delta, (0, 0), 0.0)[0] - md.CHIRP["range"]) < 0.0375
    conv_file(tmp_path, -90.0)
    _, _, rho, delta = mb.circuit_iq(str(tmp_path))
    r = mb.chirp_with_relation(flat, rho, delta, (0, 0), 0.0)[0]
    assert r == pytest.approx(-md.CHIRP["range"], abs=0.0375)


# ---- missing or garbled block figures ---------------------------------------------------------

def test_missing_or_garbled_block_figures_fail(tmp_path):
    with pytest.raises(md.ModelError):
        md.match_transfer(np.nan, 1.0, 1.0, 1.0, 0.01)
    with pytest.raises(md.ModelError):
        md.match_transfer(np.array([]), 1.0, 1.0, 1.0, 0.01)
    with pytest.raises(md.ModelError):
        md.at_lo([0.3, 0.4, 0.5], [1.0, 2.0, 3.0], 0.9)           # far outside the sweep
    with pytest.raises(md.ModelError):
        md.at_lo([0.3, 0.3], [1.0, 2.0], 0.3)                     # one amplitude twice
    with pytest.raises(md.ModelError):
        md.quad_current([0.1, 0.0, 0.2, 0.3, 0.4], [0, 0, 0, 0, 0], 1e-3, 1.0)
    with pytest.raises(md.ModelError):
        md.iq_relation(1.0, 0.0)
    with pytest.raises(md.ModelError):
        md.beat_spectrum(np.ones(100), np.ones(99), 1e8)
    with pytest.raises(md.ModelError):
        md.db20(0.0)
    # a core run that wrote nothing, and one that is garbled
    with pytest.raises(ms.MeasureError):
        mb.core_figures(str(tmp_path), 79e9, 78.5e9)
    (tmp_path / "m_core.txt").write_text("time rf irf\n0 1 x\n")
    with pytest.raises(ms.MeasureError):
        mb.core_figures(str(tmp_path), 79e9, 78.5e9)
    (tmp_path / "conv.txt").write_text("time rf ifi ifq p\n")
    with pytest.raises(ms.MeasureError):
        mb.circuit_iq(str(tmp_path))


def test_garbled_core_runs_fail(tmp_path):
    core_file(tmp_path, 79e9, 78.5e9, omit=("ivss",))
    with pytest.raises(ms.MeasureError):
        mb.core_figures(str(tmp_path), 79e9, 78.5e9)
    (tmp_path / "m_core.txt").write_text("")
    with pytest.raises(ms.MeasureError):
        mb.core_figures(str(tmp_path), 79e9, 78.5e9)
    # 5 % a nanosecond: 0.4 dB between the window and the one before it, over the 0.05 dB
    core_file(tmp_path, 79e9, 78.5e9, drift_per_ns=0.05)
    with pytest.raises(ms.MeasureError, match="not settled"):
        mb.core_figures(str(tmp_path), 79e9, 78.5e9)


def test_wiring_estimates_read_and_missing(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("Xa LIP VSS cparasitic c=6f\nXb LIN VSS cparasitic c=6f\n"
                   "Xc IFIP VSS cparasitic c=5f   ; note\nXd IFIN VSS cparasitic c=5f\n")
    caps = mb.wire_caps(str(top))
    assert caps["LIP"] == pytest.approx(6e-15, rel=1e-9, abs=0)
    assert caps["IFIP"] == pytest.approx(5e-15, rel=1e-9, abs=0)
    top.write_text("Xa LIP VSS cparasitic c=6f\n")
    with pytest.raises(mb.BenchError):
        mb.wire_caps(str(top))


def test_conversion_deck_ends_after_one_window(tmp_path, monkeypatch):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "conversion.sp").write_text("title\n.include fixture.sp\n.control\n"
                                         "tran 0.5p 6.25n 0 0.5p\n.endc\n.end\n")
    monkeypatch.setattr(mb, "ROOT", str(tmp_path))
    text = open(mb.conversion_deck(str(tmp_path))).read()
    assert f".include {bench / 'fixture.sp'}" in text
    assert "tran 0.5p 4.25n 0 0.5p" in text and "6.25n" not in text
    (bench / "conversion.sp").write_text("title\n.control\ntran 0.5p 4.25n 0 0.5p\n.endc\n.end\n")
    with pytest.raises(mb.BenchError):
        mb.conversion_deck(str(tmp_path))


def fake_ngspice(folder, fails_unless):
    """An ngspice that fails unless its deck holds the given line, and writes out.txt."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n"
                    f"if grep -q '^{fails_unless}' \"$2\"; then echo ok > out.txt; exit 0; fi\n"
                    "echo 'Error: Transient op failed, timestep too small'; exit 1\n")
    path.chmod(0o755)


def block_deck(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "benches" / "model").mkdir(parents=True)
    (root / "benches" / "model" / "blk.sp").write_text("title\n.control\nwrdata out.txt x\n.endc\n.end\n")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(mb, "ROOT", str(root))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return run_dir


def test_solver_fallback_taken_counted_and_logged(tmp_path, monkeypatch):
    run_dir = block_deck(tmp_path, monkeypatch)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, ".option sparse")
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    assert mb.run_deck("blk", {"a": 1.0}, str(run_dir), fallback=".option sparse") == 1
    assert "timestep too small" in (run_dir / "blk_first.log").read_text()
    assert ".option sparse" in (run_dir / "blk.sp").read_text()
    # no fallback allowed, or the fallback fails too: the bench stops
    with pytest.raises(mb.BenchError):
        mb.run_deck("blk", {}, str(run_dir))
    fake_ngspice(bin_dir, ".option never")
    with pytest.raises(mb.BenchError):
        mb.run_deck("blk", {}, str(run_dir), fallback=".option sparse")


def test_stale_output_removed_before_a_run(tmp_path, monkeypatch):
    # a run that fails leaves no earlier run's output behind to be read
    run_dir = block_deck(tmp_path, monkeypatch)
    (run_dir / "out.txt").write_text("stale\n")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, ".option never")
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    with pytest.raises(mb.BenchError):
        mb.run_deck("blk", {}, str(run_dir))
    assert not (run_dir / "out.txt").exists()


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(mb.BenchError):
        mb.main()


# ---- noise estimate ---------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
SOURCE_NOISE = 4 * BOLTZMANN * 300.0 * 100.0        # 4 k T R_s at 26.85 C, V^2/Hz


def test_noise_figure_known_answers():
    gm_dc, h_emf, cg_emf = 40e-3, 0.62 * np.exp(0.4j), 2.2 * np.exp(-1.1j)

    def nf(n_match, i_gm, n_if):
        return md.nf_dsb_estimate(26.85, n_match, i_gm, gm_dc, h_emf, n_if, cg_emf)

    # shot noise q I_gm / (Gm |H|)^2 equal to the source's: F = 2, 3.01 dB; doubled 4.77 dB
    i_gm = SOURCE_NOISE * gm_dc ** 2 * abs(h_emf) ** 2 / ELEMENTARY_CHARGE
    assert nf(0.0, i_gm, 0.0) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert nf(0.0, 2 * i_gm, 0.0) == pytest.approx(10 * math.log10(3), abs=1e-6)
    # the IF side's noise equal to the source's from both sidebands, 2 N_src |CG|^2: F = 2
    n_if = 2 * SOURCE_NOISE * abs(cg_emf) ** 2
    assert nf(0.0, 0.0, n_if) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert nf(SOURCE_NOISE, 0.0, 0.0) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert nf(SOURCE_NOISE, i_gm, n_if) == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_output_noise_at_a_known_figure():
    cg_emf = 2.2 * np.exp(-1.1j)
    expect = 2.5 * 2 * SOURCE_NOISE * abs(cg_emf) ** 2
    noise = md.output_noise(10 * math.log10(2.5), 26.85, cg_emf)
    assert noise == pytest.approx(expect, rel=1e-9, abs=0)


def test_output_noise_of_a_noiseless_mixer():
    # F = 1 (0 dB): the source's 4 k T R from both sidebands through |CG| = 2
    n = md.output_noise(0.0, 26.85, 2.0)
    assert n == pytest.approx(2 * 4 * md.K_B * 300.0 * 100.0 * 4.0, rel=1e-9, abs=0)
    assert md.output_noise(3.0103, 26.85, 2.0) == pytest.approx(2 * n, rel=1e-4, abs=0)
