# ==========================================================================
# plots.py    datasheet plots from a sign-off run
# ==========================================================================
"""Run as `python3 -m kazmix.plots [--run DIR] [--out DIR] [--touchstone DIR]` (make plots)."""
import argparse
import json
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf
from matplotlib.lines import Line2D
from matplotlib.ticker import MaxNLocator

from kazmix import measure
from kazmix.model import image_rejection_db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
BAND_CORNERS = ("tt", "slow_hot", "fast_cold")
MARKERS = {"tt": "o", "slow_cold": "s", "slow_hot": "^", "fast_cold": "v", "fast_hot": "D"}
COLORS = {corner: f"C{k}" for k, corner in enumerate(CORNERS)}
SIZE = (5, 3.4)
DPI = 100
Z0 = 100.0

# input levels of benches/compression.sp
PIN_SMALL_DBM = -40.0
PIN_LARGE_DBM = -22.0

# limits
S11_LIMIT_DB = -7.0
MISMATCH_LIMIT_DB = 0.4
PHASE_LIMIT_DEG = 3.0
BAND_TARGET_DB = 0.5        # model against the band bench: the datasheet's figure, printed, not judged


class PlotError(Exception):
    """An input of a plot is missing or unreadable."""


# ---- inputs -----------------------------------------------------------------------------------

def model_json(run, corner):
    """The model bench's model.json at a corner: its path and its object."""
    path = os.path.join(run, "spec", "model", corner, "model.json")
    if not os.path.exists(path):
        raise PlotError(f"{path}: missing")
    try:
        with open(path) as fh:
            data = json.load(fh)
    except (OSError, ValueError) as e:
        raise PlotError(f"{path}: unreadable ({e})") from None
    if not isinstance(data, dict):
        raise PlotError(f"{path}: not a JSON object")
    return path, data


def read_model(run, corner, curves=(), scalars=()):
    """Curves (equal-length arrays) and scalars of the model bench's model.json at a corner."""
    path, data = model_json(run, corner)
    not_drawn = data.get("not_drawn", {})
    if not isinstance(not_drawn, dict):
        raise PlotError(f"{path}: not_drawn is not a JSON object")

    out = {}
    for key in curves + scalars:
        if key in not_drawn:
            raise PlotError(f"{path}: the model bench did not draw {key}: {not_drawn[key]}")
        if key not in data:
            raise PlotError(f"{path}: no key {key!r}")
        try:
            value = np.asarray(data[key], dtype=float)
        except (TypeError, ValueError):
            raise PlotError(f"{path}: {key} is not numeric") from None
        if value.ndim != (1 if key in curves else 0):
            raise PlotError(f"{path}: {key} has the wrong shape {value.shape}")
        if not np.all(np.isfinite(value)):
            raise PlotError(f"{path}: {key} holds nan or inf")
        out[key] = value if key in curves else float(value)

    lengths = {len(out[key]) for key in curves}
    if len(lengths) > 1 or min(lengths, default=2) < 2:
        raise PlotError(f"{path}: {', '.join(curves)} are not curves of one length")
    return out


def model_figures(run, corner, names):
    """Figures of the model bench's model.json at a corner: {name: number}."""
    path, data = model_json(run, corner)
    figures = data.get("figures")
    if not isinstance(figures, dict):
        raise PlotError(f"{path}: no figures")
    out = {}
    for name in names:
        if name not in figures:
            raise PlotError(f"{path}: no figure {name!r}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"{path}: figure {name} is not a finite number")
        out[name] = float(value)
    return out


def measured(figures, folder, names):
    """figures(folder) from kazmix.measure, with a failure naming the files it reads.

    Some of kazmix.measure's messages name no file (an unsettled tone, a short run); those
    get the folder and the names of the files read there.
    """
    try:
        return figures(folder)
    except measure.MeasureError as e:
        text = str(e)
        if not text.startswith(folder):
            text = f"{folder} ({', '.join(names)}): {text}"
        raise PlotError(text) from None


def iq_samples(run, corner):
    """The mismatch sample folders of the iq bench at a corner: [(n, folder)], by n."""
    iq_dir = os.path.join(run, "spec", "iq")
    if not os.path.isdir(iq_dir):
        raise PlotError(f"{iq_dir}: missing")
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)")
    found = sorted((int(match.group(1)), os.path.join(iq_dir, name))
                   for name in os.listdir(iq_dir) if (match := pattern.fullmatch(name)))
    if not found:
        raise PlotError(f"{iq_dir}: no {corner}_sample_<n> folder")
    return found


def iq_figures(run, corner):
    """kazmix.measure.iq of each mismatch sample of the iq bench at a corner: [(n, figures)], by n."""
    return [(n, measured(measure.iq, folder, ("iq.txt",))) for n, folder in iq_samples(run, corner)]


def band_gains(run, corner):
    """The lower of I and Q at each band point, {f_ghz: (model dB, band bench dB)}."""
    names = {f_rf / 1e9: [f"gain_{channel}_{f_rf / 1e9:.0f}g_db" for channel in ("i", "q")]
             for f_rf, _ in measure.BAND}
    model = model_figures(run, corner, [key for keys in names.values() for key in keys])
    folder = os.path.join(run, "spec", "band", corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing")
    bench = measured(measure.band, folder, [name for _, name in measure.BAND])
    gains = {}
    for f_ghz, keys in names.items():
        if not all(key in bench for key in keys):
            raise PlotError(f"kazmix.measure.band() gives no {' or '.join(keys)}")
        gains[f_ghz] = (min(model[key] for key in keys), min(bench[key] for key in keys))
    return gains


def s11_network(run, corner):
    """S11 of the s11 bench's quiescent sweep at a corner as a one-port against Z0."""
    path = os.path.join(run, "spec", "s11", corner, "s11_ac.txt")
    try:
        sweep = measure.read_wrdata(path, ("frequency", "zin"))
    except measure.MeasureError as e:
        raise PlotError(str(e)) from None
    if not np.iscomplexobj(sweep["zin"]):
        raise PlotError(f"{path}: zin is not complex")
    frequency = skrf.Frequency.from_f(np.real(sweep["frequency"]), unit="hz")
    network = skrf.Network.from_z(sweep["zin"].reshape(-1, 1, 1), frequency=frequency, z0=Z0)
    network.name = f"kazmix_s11_{corner}"
    return network


# ---- model against the benches ---------------------------------------------------------------

def band_difference(run, corners=CORNERS):
    """The model's gain less the band bench's at each band point, both the lower of I and Q:
    {corner: {f_ghz: dB}}."""
    return {corner: {f_ghz: model - bench for f_ghz, (model, bench) in band_gains(run, corner).items()}
            for corner in corners}


def largest_difference(differences):
    """The difference of largest magnitude in {corner: {f_ghz: dB}}: (corner, f_ghz, dB)."""
    return max(((corner, f_ghz, difference) for corner, row in differences.items()
                for f_ghz, difference in row.items()), key=lambda entry: abs(entry[2]))


def image_rejection_at(mismatch_db, phase_error_deg):
    """The model's image rejection from a gain mismatch in dB; the formula is symmetric in rho
    and 1 / rho, so the mismatch's sign does not matter."""
    return image_rejection_db(10 ** (mismatch_db / 20), phase_error_deg)


def image_rejection(run):
    """The model's image rejection: the least of the circuit without mismatch over the corners,
    the least over every iq sample of every corner, and at the I/Q rows' limits."""
    circuit = [{"irr_db": model_figures(run, corner, ("irr_db",))["irr_db"], "corner": corner}
               for corner in CORNERS]
    samples = []
    for corner in CORNERS:
        for n, figures in iq_figures(run, corner):
            mismatch, phase = figures["gain_mismatch_db"], figures["phase_error_deg"]
            samples.append({"irr_db": image_rejection_at(mismatch, phase), "corner": corner,
                            "sample": n, "mismatch_db": mismatch, "phase_error_deg": phase})
    return {"circuit": min(circuit, key=lambda entry: entry["irr_db"]),
            "sample": min(samples, key=lambda entry: entry["irr_db"]),
            "limits": {"irr_db": image_rejection_at(MISMATCH_LIMIT_DB, PHASE_LIMIT_DEG),
                       "mismatch_db": MISMATCH_LIMIT_DB, "phase_error_deg": PHASE_LIMIT_DEG}}


# ---- figures ----------------------------------------------------------------------------------

def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(os.path.join(out, name))
    plt.close(fig)


def plot_gain_band(run, out):
    f_ghz = [f_rf / 1e9 for f_rf, _ in measure.BAND]
    curves = {}
    for corner in BAND_CORNERS:
        model = read_model(run, corner, ("band_ghz", "gain_i_db", "gain_q_db"))
        points = [bench for _, bench in band_gains(run, corner).values()]
        curves[corner] = (model["band_ghz"], np.minimum(model["gain_i_db"], model["gain_q_db"]), points)

    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    handles = []
    for corner, (x, y, points) in curves.items():
        ax.plot(x, y, color=COLORS[corner])
        ax.plot(f_ghz, points, MARKERS[corner], color=COLORS[corner])
        handles.append(Line2D([], [], color=COLORS[corner], marker=MARKERS[corner], label=corner))
    handles.append(Line2D([], [], color="grey", label="model"))
    handles.append(Line2D([], [], color="grey", marker="o", linestyle="none", label="transistors"))
    ax.set_xlabel("RF frequency (GHz)")
    ax.set_ylabel("Conversion gain, lower of I and Q (dB)")
    ax.grid(True, alpha=0.3)
    ax.legend(handles=handles, loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize="small")
    save(fig, out, "gain_band.png")


def plot_gain_pin(run, out):
    model = read_model(run, "tt", ("pin_dbm", "gain_pin_db"))
    figures = measured(measure.compression, os.path.join(run, "spec", "compression", "tt"),
                       ("comp_small.txt", "comp_large.txt"))

    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(model["pin_dbm"], model["gain_pin_db"], label="model")
    ax.plot([PIN_SMALL_DBM, PIN_LARGE_DBM], [figures["gain_small_db"], figures["gain_large_db"]],
            "o", color="C1", label="transistors")
    ax.set_xlabel("RF input power (dBm)")
    ax.set_ylabel("Conversion gain (dB)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize="small")
    save(fig, out, "gain_pin.png")


def plot_s11(run, out, touchstone):
    networks = {corner: s11_network(run, corner) for corner in CORNERS}
    os.makedirs(touchstone, exist_ok=True)
    for network in networks.values():
        network.write_touchstone(filename=network.name, dir=touchstone)

    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.axvspan(76, 81, color="grey", alpha=0.12, linewidth=0)
    for corner, network in networks.items():
        ax.plot(network.f / 1e9, network.s_db[:, 0, 0], color=COLORS[corner], label=corner)
    ax.axhline(S11_LIMIT_DB, color="black", linestyle="--", linewidth=1, label="limit")
    ax.set_xlim(70, 90)
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel(f"S11, {Z0:.0f} ohm (dB)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize="small", ncol=2)
    save(fig, out, "s11.png")


def plot_iq_samples(run, out):
    results = {}
    for corner in CORNERS:
        rows = iq_figures(run, corner)
        results[corner] = ([n for n, _ in rows], [r["gain_mismatch_db"] for _, r in rows],
                           [r["phase_error_deg"] for _, r in rows])

    fig, (ax_gain, ax_phase) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner, (samples, mismatch, phase) in results.items():
        style = {"marker": MARKERS[corner], "color": COLORS[corner], "linestyle": "none",
                 "markersize": 4, "fillstyle": "none"}
        ax_gain.plot(samples, mismatch, label=corner, **style)
        ax_phase.plot(samples, phase, **style)
    ax_gain.axhline(MISMATCH_LIMIT_DB, color="black", linestyle="--", linewidth=1, label="limit")
    ax_phase.axhline(PHASE_LIMIT_DEG, color="black", linestyle="--", linewidth=1)
    ax_gain.set_ylabel("I/Q gain mismatch (dB)")
    ax_phase.set_ylabel("I/Q phase error (deg)")
    for ax in (ax_gain, ax_phase):
        ax.set_xlabel("Mismatch sample")
        ax.set_ylim(bottom=0)
        ax.xaxis.set_major_locator(MaxNLocator(integer=True, steps=(1, 2, 5, 10)))
        ax.grid(True, alpha=0.3)
    fig.legend(loc="upper center", ncol=6, fontsize="x-small", handletextpad=0.2, columnspacing=0.8)
    fig.tight_layout(rect=(0, 0, 1, 0.93))
    fig.savefig(os.path.join(out, "iq_samples.png"))
    plt.close(fig)


def plot_beat(run, out):
    model = read_model(run, "tt", ("beat_mhz", "beat_db"), ("beat_true_mhz",))

    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(model["beat_mhz"], model["beat_db"], linewidth=0.6, label="spectrum")
    ax.axvline(model["beat_true_mhz"], color="C3", linestyle=":", linewidth=1.5,
               label=f"true beat {model['beat_true_mhz']:.2f} MHz")
    ax.set_xlim(-50, 50)
    ax.set_xlabel("Beat frequency (MHz)")
    ax.set_ylabel("Level re peak (dB)")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="lower left", fontsize="small")
    save(fig, out, "beat.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Datasheet plots of Kazmix from a sign-off run folder.")
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "kazmix"),
                    help="the sign-off run folder (default build/signoff/kazmix)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"),
                    help="folder of the PNG plots (default doc/plots)")
    ap.add_argument("--touchstone", default=os.path.join(ROOT, "build", "plots"),
                    help="folder of the S11 Touchstone files (default build/plots)")
    args = ap.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    try:
        plot_gain_band(args.run, args.out)
        plot_gain_pin(args.run, args.out)
        plot_s11(args.run, args.out, args.touchstone)
        plot_iq_samples(args.run, args.out)
        plot_beat(args.run, args.out)
        differences = band_difference(args.run)
        rejection = image_rejection(args.run)
    except PlotError as e:
        plt.close("all")
        print(f"kazmix.plots: error: {e}", file=sys.stderr)
        return 1

    for corner, row in differences.items():
        print(f"kazmix.plots: model - band bench, {corner}: "
              + ", ".join(f"{f_ghz:.0f} GHz {difference:+.2f} dB" for f_ghz, difference in row.items()))
    corner, f_ghz, difference = largest_difference(differences)
    print(f"kazmix.plots: model - band bench, largest: {difference:+.2f} dB at {corner}, {f_ghz:.0f} GHz "
          f"(datasheet target within {BAND_TARGET_DB:g} dB)")
    circuit, sample, limits = rejection["circuit"], rejection["sample"], rejection["limits"]
    print(f"kazmix.plots: image rejection of the circuit without mismatch, least: "
          f"{circuit['irr_db']:.1f} dB at {circuit['corner']}")
    print(f"kazmix.plots: image rejection at the iq samples, least: {sample['irr_db']:.1f} dB at "
          f"{sample['corner']} sample {sample['sample']} ({sample['mismatch_db']:.2f} dB, "
          f"{sample['phase_error_deg']:.2f} deg)")
    print(f"kazmix.plots: image rejection at the I/Q rows' limits ({limits['mismatch_db']:g} dB, "
          f"{limits['phase_error_deg']:g} deg): {limits['irr_db']:.1f} dB")
    print(f"kazmix.plots: wrote gain_band.png, gain_pin.png, s11.png, iq_samples.png, beat.png "
          f"in {args.out} and kazmix_s11_<corner>.s1p in {args.touchstone}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
