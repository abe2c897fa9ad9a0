# ==========================================================================
# test_plots.py    datasheet plots from a synthetic run folder
# ==========================================================================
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


def transient(path, f_rf, gain_db=8.0, mismatch_db=0.0, lag_deg=90.0):
    """An LO-on run with ideal IF tones, Q lagging I, and still bleed gate biases."""
    t = np.arange(T_START, T_END, STEP)
    rf = 0.01 * np.cos(2 * np.pi * f_rf * t)
    amplitude = 0.01 * 10 ** (gain_db / 20)
    ifi = amplitude * np.cos(2 * np.pi * measure.F_IF * t)
    ifq = amplitude * 10 ** (-mismatch_db / 20) * np.cos(2 * np.pi * measure.F_IF * t - np.radians(lag_deg))
    bias = np.full_like(t, 0.95)
    write_columns(path, ("time", "rf", "ifi", "ifq", "vgbi", "vgbq"), (t, rf, ifi, ifq, bias, bias))


def impedance(f, corner_index):
    return (55.0 + 10 * corner_index) + 1j * 5.0 * (f - 79e9) / 1e9


def model_file(path):
    beat_mhz = np.linspace(-50, 50, 201)
    curves = {
        "band_ghz": [76.0, 78.5, 81.0], "gain_i_db": [8.5, 8.4, 8.2], "gain_q_db": [8.6, 8.3, 8.1],
        "s11_ghz": [70.0, 80.0, 90.0], "s11_db": [-6.0, -11.0, -10.0],
        "pin_dbm": [-40.0, -30.0, -20.0, -10.0], "gain_pin_db": [8.4, 8.4, 8.3, 6.0],
        "beat_mhz": list(beat_mhz), "beat_db": list(-40 + 40 * np.exp(-((beat_mhz - 20) / 0.5) ** 2)),
        "beat_true_mhz": 20.0, "figures": {"gain_i_db": 8.4},
    }
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        json.dump(curves, fh)


def synthetic_run(run):
    spec = os.path.join(str(run), "spec")
    for corner in plots.BAND_CORNERS:
        model_file(os.path.join(spec, "model", corner, "model.json"))
        for f_rf, name in measure.BAND:
            transient(os.path.join(spec, "band", corner, name), f_rf)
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


@pytest.fixture(scope="module")
def plotted(tmp_path_factory):
    base = tmp_path_factory.mktemp("plots")
    synthetic_run(base / "run")
    status = plots.main(["--run", str(base / "run"), "--out", str(base / "png"),
                         "--touchstone", str(base / "touchstone")])
    return base, status


# ---- tests ------------------------------------------------------------------------------------

def test_five_plots_and_touchstone(plotted):
    base, status = plotted
    assert status == 0
    for name in PNGS:
        image = matplotlib.image.imread(str(base / "png" / name))
        assert image.shape[:2] == (340, 500)
    for corner in plots.CORNERS:
        assert (base / "touchstone" / f"kazmix_s11_{corner}.s1p").is_file()


def test_touchstone_round_trip(plotted):
    base, _ = plotted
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
    base, _ = plotted
    shutil.copytree(base / "run", tmp_path / "run")
    missing = tmp_path / "run" / "spec" / "s11" / "fast_hot" / "s11_ac.txt"
    missing.unlink()
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "png"),
                       "--touchstone", str(tmp_path / "touchstone")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(missing) in err[0]
    assert not (tmp_path / "png" / "s11.png").exists()


def test_garbled_model_fails(plotted, tmp_path, capsys):
    base, _ = plotted
    shutil.copytree(base / "run", tmp_path / "run")
    path = tmp_path / "run" / "spec" / "model" / "tt" / "model.json"
    data = json.loads(path.read_text())
    del data["beat_true_mhz"]
    path.write_text(json.dumps(data))
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "png"),
                       "--touchstone", str(tmp_path / "touchstone")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(path) in err[0] and "beat_true_mhz" in err[0]
    assert not (tmp_path / "png" / "beat.png").exists()
