"""Tests of kazmix.measure: signals with known answers, worst picks in both orders, and missing,
empty or garbled inputs, which must fail with no figure."""
import math
import os

import numpy as np
import pytest

from kazmix import measure as m

DT = 0.1e-12


def grid(t1=6e-9):
    return np.arange(0.0, t1 + DT / 2, DT)


def cos(t, a, f, ph_deg):
    return a * np.cos(2 * np.pi * f * t + math.radians(ph_deg))


def write(path, cols):
    names = list(cols)
    n = len(cols[names[0]])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for k in range(n):
            fh.write(" ".join(f"{cols[c][k]:.12e}" for c in names) + "\n")


# ---- tones ------------------------------------------------------------------------------------

def test_tone_amplitude_and_phase():
    t = grid()
    z = m.tone(t, cos(t, 0.37, 79e9, -35.0) + cos(t, 0.2, 78.5e9, 10) + 0.05, 79e9, 1e-9, 3e-9)
    assert abs(z) == pytest.approx(0.37, rel=1e-3)
    assert math.degrees(np.angle(z)) == pytest.approx(-35.0, abs=0.1)
    assert m.tone(t, cos(t, 0.2, 79e9, 0) + 0.05, 0.0, 1e-9, 3e-9).real == pytest.approx(0.05, abs=1e-5)


def test_tone_must_be_coherent():
    t = grid()
    with pytest.raises(m.MeasureError):
        m.tone(t, cos(t, 1, 79.2e9, 0), 79.2e9, 1e-9, 3e-9)
    with pytest.raises(m.MeasureError):
        m.tone(t, cos(t, 1, 79e9, 0), 79e9, 1e-9, 2.5e-9)


def test_window_outside_run_fails():
    t = grid(2e-9)
    with pytest.raises(m.MeasureError):
        m.tone(t, cos(t, 1, 79e9, 0), 79e9, 1e-9, 3e-9)


def test_gain_factor_of_two():
    assert m.gain_db(2.0 + 0j, 1.0 + 0j) == pytest.approx(6.0206, abs=1e-4)
    assert m.gain_db(1.0 + 0j, 2.0 + 0j) == pytest.approx(-6.0206, abs=1e-4)


# ---- I/Q conventions (R9) ---------------------------------------------------------------------

def iq_pair(gain_db, lag_deg):
    i = 1.0 + 0j
    q = 10 ** (gain_db / 20) * np.exp(-1j * math.radians(lag_deg))
    return i, q


def test_iq_in_quadrature():
    mism, perr = m.iq_errors(*iq_pair(0.0, 90.0))
    assert mism == pytest.approx(0.0, abs=1e-9)
    assert perr == pytest.approx(0.0, abs=1e-9)


def test_iq_inverted_q_reads_180():
    i, q = iq_pair(0.0, 90.0)
    assert m.iq_errors(i, -q)[1] == pytest.approx(180.0, abs=1e-9)


def test_iq_q_leading_reads_180():
    # Q leading I by 90 deg is what an RF below the LO gives: not the bench's convention
    assert m.iq_errors(*iq_pair(0.0, -90.0))[1] == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("gdb,lag,perr", [(0.3, 92.0, 2.0), (-0.3, 88.0, 2.0)])
def test_iq_imbalance_both_orders(gdb, lag, perr):
    mism, p = m.iq_errors(*iq_pair(gdb, lag))
    assert mism == pytest.approx(0.3, abs=1e-9)
    assert p == pytest.approx(perr, abs=1e-9)


def test_iq_from_waveforms():
    t = grid()
    i = cos(t, 0.010, 0.5e9, 20.0)
    q = cos(t, 0.010 * 10 ** (-0.3 / 20), 0.5e9, 20.0 - 92.0)
    zi = m.tone(t, i, 0.5e9, 1e-9, 3e-9)
    zq = m.tone(t, q, 0.5e9, 1e-9, 3e-9)
    mism, p = m.iq_errors(zi, zq)
    assert mism == pytest.approx(0.3, abs=1e-3)
    assert p == pytest.approx(2.0, abs=0.01)


# ---- worst picks, both orders -----------------------------------------------------------------

def test_spread_worse_channel_both_orders():
    assert m.spread_db({"i": [5.0, 4.0, 3.5], "q": [5.0, 4.9, 4.8]}) == pytest.approx(1.5)
    assert m.spread_db({"i": [5.0, 4.9, 4.8], "q": [5.0, 4.0, 3.5]}) == pytest.approx(1.5)
    with pytest.raises(m.MeasureError):
        m.spread_db({"i": [5.0]})


def test_compression_worse_channel_both_orders():
    assert m.compression_drop({"i": 6.0, "q": 6.1}, {"i": 5.2, "q": 5.9}) == pytest.approx(0.8)
    assert m.compression_drop({"i": 6.1, "q": 6.0}, {"i": 5.9, "q": 5.2}) == pytest.approx(0.8)
    with pytest.raises(m.MeasureError):
        m.compression_drop({"i": 6.0}, {"q": 5.0})


# ---- settled windows and spurs (R7, R13) ------------------------------------------------------

def test_off_grid_line_is_found():
    t = grid()
    clean = cos(t, 0.01, 0.5e9, 0) + cos(t, 0.002, 1.5e9, 30)
    spur = clean + cos(t, 0.01 * 10 ** (-30 / 20), 0.75e9, 0)
    ref = m.tone(t, clean, 0.5e9, 1e-9, 3e-9)
    assert m.off_grid_dbc(t, clean, ref, 1e-9, 5e-9) < -80
    assert m.off_grid_dbc(t, spur, ref, 1e-9, 5e-9) == pytest.approx(-30.0, abs=0.2)


def test_periodicity():
    m.periodic(1.0 + 0j, 1.001 + 0j, "x")
    with pytest.raises(m.MeasureError):
        m.periodic(1.0 + 0j, 1.02 + 0j, "x")           # 0.17 dB
    with pytest.raises(m.MeasureError):
        m.periodic(1.0 + 0j, np.exp(1j * math.radians(1.0)), "x")
    with pytest.raises(m.MeasureError):
        m.periodic(1.300, 1.301, "dc", volts=True)


def test_if_tones_rejects_a_drifting_run():
    t = grid()
    d = {"time": t, "rf": cos(t, 0.005, 79e9, 0),
         "ifi": cos(t, 0.01, 0.5e9, 0) * (1 + 0.05 * t / 6e-9), "ifq": cos(t, 0.01, 0.5e9, -90)}
    with pytest.raises(m.MeasureError, match="not settled"):
        m.if_tones(d, 79e9)


# ---- S11 --------------------------------------------------------------------------------------

def test_s11_known_loads():
    s = m.s11_db_from_z([79e9, 80e9], [300.0 + 0j, 50.0 + 0j])
    assert s[0] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert s[1] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


def test_reflection_from_waves():
    z = 50.0 + 25.0j
    i = 0.001 + 0j
    v = z * i
    assert m.reflection_db(v, i) == pytest.approx(20 * math.log10(abs((z - 100) / (z + 100))), abs=1e-9)
    # a current of the wrong sign would read the inverse: guard the convention
    assert m.reflection_db(v, -i) > 0


# ---- stability --------------------------------------------------------------------------------

def test_kick_ratio_of_a_damped_ring():
    t = grid(3e-9)
    tk = 0.2e-9
    tau = 0.3e-9
    x = np.where(t >= tk, np.exp(-(t - tk) / tau) * np.sin(2 * np.pi * 79e9 * (t - tk)), 0.0) + 0.9
    r = m.kick_ratio(t, x, tk)
    assert r == pytest.approx(math.exp(-1e-9 / tau), rel=0.05)
    grow = np.where(t >= tk, np.exp((t - tk) / 1e-9) * np.sin(2 * np.pi * 79e9 * (t - tk)), 0.0)
    assert m.kick_ratio(t, grow, tk) > 1.0


def test_loop_gain_double_injection():
    f = np.logspace(6, 11, 200)
    s = 2j * np.pi * f
    k = 50.0 / (1 + s / (2 * np.pi * 20e6))
    zo = 5e3 + 0j
    zl = 1.0 / (s * 200e-15) + 2e3
    tv = k + zo / zl
    ti = (1 + k) * zl / zo
    assert np.allclose(m.loop_gain(tv, ti), k * zl / (zo + zl))


def test_phase_margin_one_and_two_poles():
    f = np.logspace(6, 12, 600)
    s = 2j * np.pi * f
    one = 100.0 / (1 + s / (2 * np.pi * 10e6))
    assert m.phase_margin(f, one) == pytest.approx(90.6, abs=0.5)
    two = 100.0 / (1 + s / (2 * np.pi * 10e6)) / (1 + s / (2 * np.pi * 1e9))
    # crossover near 0.79 GHz: PM = 180 - 90 - atan(0.79) = 51.8 deg
    assert m.phase_margin(f, two) == pytest.approx(51.8, abs=1.0)


def test_phase_margin_refuses_bad_loops():
    f = np.logspace(6, 12, 100)
    s = 2j * np.pi * f
    with pytest.raises(m.MeasureError, match="positive feedback"):
        m.phase_margin(f, -100.0 / (1 + s / (2 * np.pi * 10e6)))
    with pytest.raises(m.MeasureError, match="no crossover"):
        m.phase_margin(f, 0.5 / (1 + s / (2 * np.pi * 10e6)))


# ---- noise ------------------------------------------------------------------------------------

def test_switching_factor():
    assert m.switching_factor(4 * m.VT) == pytest.approx(1.0)
    assert m.switching_factor(8 * m.VT) == pytest.approx(1 / 3, rel=1e-6)


def test_nf_known_answer():
    # a noiseless circuit: F = 1 -> 0 dB; doubling the front end's total noise: 3.01 dB
    assert m.nf_dsb(1e-18, 1e-18, 0.0, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert m.nf_dsb(1e-18, 2e-18, 0.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    # IF noise equal to twice the converted source noise adds 1 to F
    assert m.nf_dsb(1e-18, 1e-18, 2 * 1e-18 * 4.0, 2.0) == pytest.approx(3.0103, abs=1e-4)


# ---- files ------------------------------------------------------------------------------------

def test_missing_empty_garbled(tmp_path):
    with pytest.raises(m.MeasureError, match="missing"):
        m.read_wrdata(str(tmp_path / "none.txt"))
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(m.MeasureError, match="empty"):
        m.read_wrdata(str(tmp_path / "empty.txt"))
    (tmp_path / "bad.txt").write_text("time rf\n0 1\n1e-12 nan?\n")
    with pytest.raises(m.MeasureError, match="numbers"):
        m.read_wrdata(str(tmp_path / "bad.txt"))
    (tmp_path / "short.txt").write_text("time rf ifi\n0 1 2\n1 2\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "short.txt"))


def conv_run(path, gi_db, gq_db, q_lag=90.0):
    t = grid()
    rf = 0.0045
    write(path / "conv.txt", {
        "time": t, "rf": cos(t, rf, 79e9, 0),
        "ifi": cos(t, rf * 10 ** (gi_db / 20), 0.5e9, 15) + 0.002,
        "ifq": cos(t, rf * 10 ** (gq_db / 20), 0.5e9, 15 - q_lag) - 0.001,
        "p": np.full_like(t, 0.064), "vgbi": np.full_like(t, 1.0), "vgbq": np.full_like(t, 1.0)})


def test_conversion_cli(tmp_path, capsys):
    conv_run(tmp_path, 6.0, 5.0)
    assert m.main(["conversion", "--run", str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln)
    assert float(out["gain_i_db"]) == pytest.approx(6.0, abs=0.01)
    assert float(out["gain_min_db"]) == pytest.approx(5.0, abs=0.01)
    assert float(out["power_mw"]) == pytest.approx(64.0, abs=0.01)


def test_iq_cli_offsets_and_inversion(tmp_path, capsys):
    conv_run(tmp_path, 6.0, 5.7, q_lag=-90.0)
    os.rename(tmp_path / "conv.txt", tmp_path / "iq.txt")
    assert m.main(["iq", "--run", str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln)
    assert float(out["gain_mismatch_db"]) == pytest.approx(0.3, abs=0.01)
    assert float(out["phase_error_deg"]) == pytest.approx(180.0, abs=0.1)
    assert float(out["offset_i_mv"]) == pytest.approx(2.0, abs=0.01)
    assert float(out["offset_q_mv"]) == pytest.approx(-1.0, abs=0.01)


def test_cli_garbled_prints_no_figure(tmp_path, capsys):
    (tmp_path / "conv.txt").write_text("time rf ifi ifq p\n0 1 2 3\n")
    assert m.main(["conversion", "--run", str(tmp_path)]) == 1
    cap = capsys.readouterr()
    assert cap.out == ""
    assert "error" in cap.err


def test_cli_missing_prints_no_figure(tmp_path, capsys):
    assert m.main(["band", "--run", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_headroom_picks_worst_both_orders(tmp_path, capsys):
    t = grid()
    op = {"vbc_a": [-0.07], "vbc_b": [-0.02], "vce_a": [0.9], "gmvce_a": [0.75], "gmvce_b": [0.70],
          "drop_a": [0.13], "drop_b": [0.14], "share_a": [0.55], "share_b": [0.45],
          "vsdvbe_a": [0.2], "lodrop_a": [0.2]}
    write(tmp_path / "hd_op.txt", op)
    tr = {"time": t, "vbc_a": np.full_like(t, -0.05), "vbc_b": np.full_like(t, -0.01),
          "vce_a": 0.9 + 0.4 * np.sin(2 * np.pi * 157e9 * t), "drop_a": np.full_like(t, 0.12),
          "lodrop_a": np.full_like(t, 0.21)}
    write(tmp_path / "hd_tran.txt", tr)
    assert m.main(["headroom", "--run", str(tmp_path)]) == 0
    lines = [ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln]
    got = {}
    for k, v in lines:
        got.setdefault(k, []).append(float(v))
    assert got["quad_vbc_max_v"] == [pytest.approx(-0.01, abs=1e-6)]
    assert got["vce_max_v"][0] == pytest.approx(1.3, abs=1e-3)
    assert got["gm_vce_min_v"] == [pytest.approx(0.70)]
    assert got["if_drop_max_v"] == [pytest.approx(0.14)]
    assert sorted(got["bleed_share"]) == [pytest.approx(0.45), pytest.approx(0.55)]
    assert len(got["lo_drop_v"]) == 2


def test_kick_bench_worst_of_four(tmp_path, capsys):
    t = grid(3.4e-9)
    kp = np.where(t > 0.1e-9, 1.0, 0.0) + np.where(t > 1.8e-9, 1.0, 0.0)

    def ring(tk, tau):
        return np.where(t >= tk, np.exp(-(t - tk) / tau) * np.sin(2 * np.pi * 79e9 * (t - tk)), 0.0)
    base = {"time": t, "kp": kp, "tid": ring(0.1e-9, 0.2e-9), "tqd": ring(0.1e-9, 0.2e-9),
            "tic": 0.9 + ring(1.8e-9, 0.2e-9), "tqc": 0.9 + ring(1.8e-9, 0.2e-9)}
    for slow in ("tqd", "tic"):                        # the worst in either kind of kick
        d = dict(base)
        d[slow] = (0.9 if slow == "tic" else 0.0) + ring(0.1e-9 if slow == "tqd" else 1.8e-9, 0.6e-9)
        write(tmp_path / "kick.txt", d)
        assert m.main(["kick", "--run", str(tmp_path)]) == 0
        r = float(capsys.readouterr().out.split(" = ")[1])
        assert r == pytest.approx(math.exp(-1.0 / 0.6), rel=0.05)


def test_complex_columns_and_bleed_conductance(tmp_path, capsys):
    f = np.logspace(10, np.log10(300e9), 50)
    y = 2e-3 + 1j * 2 * np.pi * f * 50e-15          # 2 mS in parallel with 50 fF
    z = 1 / y
    with open(tmp_path / "bleed.txt", "w") as fh:
        fh.write("frequency zd zd\n")
        for a, b in zip(f, z):
            fh.write(f"{a:.10e} {b.real:.10e} {b.imag:.10e}\n")
    d = m.read_wrdata(str(tmp_path / "bleed.txt"))
    assert np.allclose(d["zd"], z, rtol=1e-8)
    assert m.main(["bleed", "--run", str(tmp_path)]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(2.0, rel=1e-6)
    # a negative conductance anywhere is the figure
    y2 = y - 3e-3 * np.exp(-((f - 100e9) / 10e9) ** 2)
    with open(tmp_path / "bleed.txt", "w") as fh:
        fh.write("frequency zd zd\n")
        for a, b in zip(f, 1 / y2):
            fh.write(f"{a:.10e} {b.real:.10e} {b.imag:.10e}\n")
    assert m.main(["bleed", "--run", str(tmp_path)]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) < 0


def test_noise_scale_written_twice(tmp_path):
    (tmp_path / "nz.txt").write_text("frequency frequency onoise_r1 onoise_spectrum\n"
                                     "7.9e10 7.9e10 3e-10 4e-10\n")
    d = m.read_wrdata(str(tmp_path / "nz.txt"))
    assert set(d) == {"frequency", "onoise_r1", "onoise_spectrum"}
    assert d["frequency"][0] == 7.9e10


RAW = """Title: nz
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_r.xdut.xtop.xifl_i.xrp.r1\tvoltage-density
\t2\tonoise_r.xdut.xtop.xifl_i.xrp.r1_thermal\tvoltage-density
\t3\tonoise_rsp\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t7.9e10
\t3e-10
\t3e-10
\t4e-10
\t5e-10
"""


def test_raw_ascii_and_device_totals(tmp_path):
    (tmp_path / "a.raw").write_text(RAW)
    d = m.read_raw_ascii(str(tmp_path / "a.raw"), ("onoise_spectrum",))
    tot = m.device_totals(d)
    assert set(tot) == {"onoise_r.xdut.xtop.xifl_i.xrp.r1", "onoise_rsp"}
    assert tot["onoise_rsp"] == pytest.approx(4e-10)
    (tmp_path / "b.raw").write_text(RAW.replace("\t5e-10\n", ""))
    with pytest.raises(m.MeasureError, match="values"):
        m.read_raw_ascii(str(tmp_path / "b.raw"))
    (tmp_path / "c.raw").write_text("garbage\n")
    with pytest.raises(m.MeasureError, match="not an ASCII raw"):
        m.read_raw_ascii(str(tmp_path / "c.raw"))
