# ==========================================================================
# test_plots.py    datasheet plots from a synthetic run folder
# ==========================================================================
import contextlib
import io
import json
import os
import shutil

import matplotlib.image
import numpy as np
import pytest
import skrf

from kazmix import measure, plots

STEP = 0.5e-12
T_START = 1.5e-9
T_END = measure.SETTLE_S + measure.WINDOW_S + 0.05e-9
PNGS = ("gain_band.png", "gain_pin.png", "s11.png", "iq_samples.png", "beat.png")


# ---- synthetic run folder ---------------------------------------------------------------------

def write_columns(path, names, columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(names), comments="")


def transient(path, f_rf, gain_db=8.0, mismatch_db=0.0, lag_deg=90.0, step=STEP):
    """An LO-on run with ideal IF tones, Q lagging I, and still bleed gate biases."""
    t = np.arange(T_START, T_END, step)
    rf = 0.01 * np.cos(2 * np.pi * f_rf * t)
    amplitude = 0.01 * 10 ** (gain_db / 20)
    ifi = amplitude * np.cos(2 * np.pi * measure.F_IF * t)
    ifq = amplitude * 10 ** (-mismatch_db / 20) * np.cos(2 * np.pi * measure.F_IF * t - np.radians(lag_deg))
    bias = np.full_like(t, 0.95)
    write_columns(path, ("time", "rf", "ifi", "ifq", "vgbi", "vgbq"), (t, rf, ifi, ifq, bias, bias))


def impedance(f, corner_index):
    return (55.0 + 10 * corner_index) + 1j * 5.0 * (f - 79e9) / 1e9


# model less band bench at 76, 79 and 81 GHz, the band bench at 8 dB in both channels
OFFSETS = {"tt": (0.10, 0.02, -0.05), "slow_cold": (0.12, 0.03, 0.08), "slow_hot": (-0.09, 0.06, 0.11),
           "fast_cold": (-0.42, 0.05, 0.31), "fast_hot": (0.15, -0.04, 0.20)}
IRR_DB = {"tt": 92.2, "slow_cold": 75.3, "slow_hot": 90.1, "fast_cold": 81.0, "fast_hot": 96.4}


def model_figures(gains, irr_db):
    """model.json figures; gains: {f_ghz: (I dB, Q dB)} at the band points."""
    figures = {"gain_i_db": 8.4, "gain_q_db": 8.3, "irr_db": irr_db,
               "iq_gain_mismatch_db": 0.01, "iq_phase_error_deg": 0.05}
    for f_ghz, (gain_i, gain_q) in gains.items():
        figures[f"gain_i_{f_ghz:.0f}g_db"] = gain_i
        figures[f"gain_q_{f_ghz:.0f}g_db"] = gain_q
    return figures


def model_file(path, figures):
    beat_mhz = np.linspace(-50, 50, 201)
    curves = {
        "band_ghz": [76.0, 78.5, 81.0], "gain_i_db": [8.5, 8.4, 8.2], "gain_q_db": [8.6, 8.3, 8.1],
        "s11_ghz": [70.0, 80.0, 90.0], "s11_db": [-6.0, -11.0, -10.0],
        "pin_dbm": [-40.0, -30.0, -20.0, -10.0], "gain_pin_db": [8.4, 8.4, 8.3, 6.0],
        "beat_mhz": list(beat_mhz), "beat_db": list(-40 + 40 * np.exp(-((beat_mhz - 20) / 0.5) ** 2)),
        "beat_true_mhz": 20.0, "figures": figures, "not_drawn": {},
    }
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        json.dump(curves, fh)


def band_files(folder, gains):
    """The band bench's runs; gains: {f_ghz: (I dB, Q dB)}. On kazmix.measure's resampling
    grid, where the RF tone is read without the interpolation's loss (0.03 dB at 0.5 ps)."""
    for f_rf, name in measure.BAND:
        gain_i, gain_q = gains[f_rf / 1e9]
        transient(os.path.join(folder, name), f_rf, gain_i, mismatch_db=gain_i - gain_q, step=measure.DT)


def irr_by_hand(mismatch_db, phase_deg):
    rho = 10 ** (mismatch_db / 20)
    c = 2 * rho * np.cos(np.radians(phase_deg))
    return 10 * np.log10((1 + c + rho ** 2) / (1 - c + rho ** 2))


def synthetic_run(run):
    spec = os.path.join(str(run), "spec")
    for corner in plots.CORNERS:
        gains = {f: (8.0 + offset, 8.1 + offset) for f, offset in zip((76, 79, 81), OFFSETS[corner])}
        model_file(os.path.join(spec, "model", corner, "model.json"), model_figures(gains, IRR_DB[corner]))
        band_files(os.path.join(spec, "band", corner), {f: (8.0, 8.0) for f in (76, 79, 81)})
    transient(os.path.join(spec, "compression", "tt", "comp_small.txt"), measure.F_RF, 8.4)
    transient(os.path.join(spec, "compression", "tt", "comp_large.txt"), measure.F_RF, 8.2)

    f = np.arange(70e9, 90.01e9, 0.5e9)
    for k, corner in enumerate(plots.CORNERS):
        z = impedance(f, k)
        write_columns(os.path.join(spec, "s11", corner, "s11_ac.txt"), ("frequency", "zin", "zin"),
                      (f, z.real, z.imag))
        for n in (1, 2):
            transient(os.path.join(spec, "iq", f"{corner}_sample_{n}", "iq.txt"), measure.F_RF,
                      mismatch_db=0.1 * n, lag_deg=90.0 + k + n)


def run_main(run, base):
    return plots.main(["--run", str(run), "--out", str(base / "png"),
                       "--touchstone", str(base / "touchstone")])


def copied_run(plotted, tmp_path):
    base, _, _ = plotted
    shutil.copytree(base / "run", tmp_path / "run")
    return tmp_path / "run"


@pytest.fixture(scope="module")
def plotted(tmp_path_factory):
    base = tmp_path_factory.mktemp("plots")
    synthetic_run(base / "run")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = run_main(base / "run", base)
    return base, status, printed.getvalue().splitlines()


# ---- tests ------------------------------------------------------------------------------------

def test_five_plots_and_touchstone(plotted):
    base, status, _ = plotted
    assert status == 0
    for name in PNGS:
        image = matplotlib.image.imread(str(base / "png" / name))
        assert image.shape[:2] == (340, 500)
    for corner in plots.CORNERS:
        assert (base / "touchstone" / f"kazmix_s11_{corner}.s1p").is_file()


def test_touchstone_round_trip(plotted):
    base, _, _ = plotted
    network = skrf.Network(str(base / "touchstone" / "kazmix_s11_slow_hot.s1p"))
    k = int(np.argmin(np.abs(network.f - 79e9)))
    z = impedance(network.f[k], plots.CORNERS.index("slow_hot"))
    expected = 20 * np.log10(abs((z - 100.0) / (z + 100.0)))
    assert network.s_db[k, 0, 0] == pytest.approx(expected, abs=0.01)


def test_missing_model_fails(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "png"),
                       "--touchstone", str(tmp_path / "touchstone")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1
    assert os.path.join("spec", "model", "tt", "model.json") in err[0]
    assert not (tmp_path / "png" / "gain_band.png").exists()


def test_missing_s11_sweep_fails(plotted, tmp_path, capsys):
    copied_run(plotted, tmp_path)
    missing = tmp_path / "run" / "spec" / "s11" / "fast_hot" / "s11_ac.txt"
    missing.unlink()
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "png"),
                       "--touchstone", str(tmp_path / "touchstone")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(missing) in err[0]
    assert not (tmp_path / "png" / "s11.png").exists()


def test_garbled_model_fails(plotted, tmp_path, capsys):
    copied_run(plotted, tmp_path)
    path = tmp_path / "run" / "spec" / "model" / "tt" / "model.json"
    data = json.loads(path.read_text())
    del data["beat_true_mhz"]
    path.write_text(json.dumps(data))
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "png"),
                       "--touchstone", str(tmp_path / "touchstone")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(path) in err[0] and "beat_true_mhz" in err[0]
    assert not (tmp_path / "png" / "beat.png").exists()


def test_printed_figures(plotted):
    _, status, printed = plotted
    assert status == 0
    rows = [f"kazmix.plots: model - band bench, {corner}: "
            + ", ".join(f"{f} GHz {offset:+.2f} dB" for f, offset in zip((76, 79, 81), OFFSETS[corner]))
            for corner in plots.CORNERS]
    assert printed[:5] == rows
    assert printed[3] == ("kazmix.plots: model - band bench, fast_cold: "
                          "76 GHz -0.42 dB, 79 GHz +0.05 dB, 81 GHz +0.31 dB")
    assert printed[5:9] == [
        "kazmix.plots: model - band bench, largest: -0.42 dB at fast_cold, 76 GHz "
        "(datasheet target within 0.5 dB)",
        "kazmix.plots: image rejection of the circuit without mismatch, least: 75.3 dB at slow_cold",
        f"kazmix.plots: image rejection at the iq samples, least: {irr_by_hand(0.2, 6.0):.1f} dB at fast_hot "
        "sample 2 (0.20 dB, 6.00 deg)",
        "kazmix.plots: image rejection at the I/Q rows' limits (0.4 dB, 3 deg): 29.2 dB",
    ]
    assert len(printed) == 10 and printed[9].startswith("kazmix.plots: wrote gain_band.png")


def test_band_difference_known_answers(tmp_path):
    spec = tmp_path / "spec"
    model = {76: (8.3, 8.6), 79: (8.6, 8.2), 81: (7.9, 8.1)}
    bench = {76: (8.2, 8.0), 79: (8.1, 8.3), 81: (8.1, 8.1)}
    model_file(str(spec / "model" / "tt" / "model.json"), model_figures(model, 90.0))
    band_files(str(spec / "band" / "tt"), bench)
    difference = plots.band_difference(str(tmp_path), ("tt",))
    assert list(difference) == ["tt"]
    assert difference["tt"] == pytest.approx({76: 0.3, 79: 0.1, 81: -0.2}, abs=1e-4)


@pytest.mark.parametrize("differences, largest", [
    ({"tt": {76.0: -0.42, 79.0: 0.05}, "fast_hot": {76.0: 0.31, 81.0: -0.10}}, ("tt", 76.0, -0.42)),
    ({"tt": {76.0: 0.31, 79.0: 0.05}, "fast_hot": {76.0: -0.10, 81.0: -0.42}}, ("fast_hot", 81.0, -0.42)),
], ids=("worst first", "worst last"))
def test_largest_difference(differences, largest):
    assert plots.largest_difference(differences) == largest


@pytest.mark.parametrize("worst, sample", [("tt", 1), ("fast_hot", 2)], ids=("worst first", "worst last"))
def test_worst_iq_sample(tmp_path, worst, sample):
    spec = tmp_path / "spec"
    for corner in plots.CORNERS:
        model_file(str(spec / "model" / corner / "model.json"),
                   model_figures({}, 70.0 if corner == worst else 90.0))
        for n in (1, 2):
            bad = (corner, n) == (worst, sample)
            transient(str(spec / "iq" / f"{corner}_sample_{n}" / "iq.txt"), measure.F_RF,
                      mismatch_db=0.35 if bad else 0.1, lag_deg=94.0 if bad else 91.0)
    rejection = plots.image_rejection(str(tmp_path))
    assert rejection["circuit"] == {"irr_db": 70.0, "corner": worst}
    least = rejection["sample"]
    assert (least["corner"], least["sample"]) == (worst, sample)
    assert least["mismatch_db"] == pytest.approx(0.35, abs=1e-3)
    assert least["phase_error_deg"] == pytest.approx(4.0, abs=1e-3)
    by_hand = irr_by_hand(least["mismatch_db"], least["phase_error_deg"])
    assert least["irr_db"] == pytest.approx(by_hand, abs=1e-9)


def test_image_rejection_at_limits():
    by_hand = irr_by_hand(0.4, 3.0)
    assert by_hand == pytest.approx(29.15, abs=0.01)
    at_limits = plots.image_rejection_at(plots.MISMATCH_LIMIT_DB, plots.PHASE_LIMIT_DEG)
    assert at_limits == pytest.approx(by_hand, abs=1e-9)
    assert plots.image_rejection_at(-0.4, 3.0) == pytest.approx(by_hand, abs=1e-9)


def test_curve_not_drawn_names_reason(plotted, tmp_path, capsys):
    run = copied_run(plotted, tmp_path)
    path = run / "spec" / "model" / "tt" / "model.json"
    data = json.loads(path.read_text())
    del data["beat_db"]
    data["not_drawn"] = {"beat_db": "zero-size array to reduction operation maximum which has no identity"}
    path.write_text(json.dumps(data))
    assert run_main(run, tmp_path) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(path) in err[0] and "beat_db" in err[0]
    assert "zero-size array to reduction operation maximum which has no identity" in err[0]
    assert not (tmp_path / "png" / "beat.png").exists()


def test_missing_band_folder_fails(plotted, tmp_path, capsys):
    run = copied_run(plotted, tmp_path)
    folder = run / "spec" / "band" / "fast_hot"
    shutil.rmtree(folder)
    assert run_main(run, tmp_path) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(folder) in err[0]


def test_missing_band_figure_fails(plotted, tmp_path):
    run = copied_run(plotted, tmp_path)
    path = run / "spec" / "model" / "slow_cold" / "model.json"
    data = json.loads(path.read_text())
    del data["figures"]["gain_q_81g_db"]
    path.write_text(json.dumps(data))
    with pytest.raises(plots.PlotError, match="gain_q_81g_db"):
        plots.band_difference(str(run))


def test_missing_iq_folder_fails(plotted, tmp_path):
    run = copied_run(plotted, tmp_path)
    iq = run / "spec" / "iq"
    for n in (1, 2):
        shutil.rmtree(iq / f"slow_hot_sample_{n}")
    with pytest.raises(plots.PlotError, match="no slow_hot_sample_<n> folder"):
        plots.image_rejection(str(run))
    shutil.rmtree(iq)
    with pytest.raises(plots.PlotError) as failure:
        plots.image_rejection(str(run))
    assert str(failure.value) == f"{iq}: missing"


def test_garbled_iq_sample_fails(plotted, tmp_path):
    run = copied_run(plotted, tmp_path)
    path = run / "spec" / "iq" / "fast_cold_sample_2" / "iq.txt"
    path.write_text("time rf ifi ifq\n0 garbled 0 0\n")
    with pytest.raises(plots.PlotError) as failure:
        plots.image_rejection(str(run))
    assert str(path) in str(failure.value)
