# ==========================================================================
# model_bench.py    model bench: block runs, model, whole-circuit check
# ==========================================================================
"""python3 -m kazmix.model_bench, the command of bench model in signoff/kazmix.toml.

Runs the block decks of benches/model/ and the whole circuit's conversion deck in $SIGNOFF_DIR
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, builds kazmix.model from the blocks, and prints
model.* figures as name = number lines. Any failed run or unreadable figure exits 1; the plot
curves come after the figures, and one that can't be drawn is named in model.json.
"""
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from kazmix import measure as ms
from kazmix import model as md

ROOT = os.getcwd()
DECKS = os.path.join("benches", "model")
F_LO, F_IF = 78.5e9, 0.5e9                  # the band's centre: the LO amplitude sweep
BAND = (76e9, 79e9, 81e9)                   # RF points, each with the LO F_IF below it
A_LO_SWEEP = (0.15, 0.26, 0.37)             # LO EMF a side: 0.26-0.64 V differential at the quads
P_SMALL, P_LARGE = -40.0, -22.0             # dBm: the compression row's levels
WINDOW = (2.25e-9, 4.25e-9)
RUN_MINUTES = 20


class BenchError(Exception):
    """A block run failed or wrote nothing usable."""


# ---- running ngspice --------------------------------------------------------------------------

def wire_caps(path=os.path.join("cells", "kazmix.sp")):
    """The top level's wiring estimates, {net: farad}, from its cparasitic lines."""
    caps = {}
    with open(path) as fh:
        for ln in fh:
            m = re.match(r"\s*X\S+\s+(\S+)\s+VSS\s+cparasitic\s+c=([\d.]+)f", ln, re.I)
            if m:
                caps[m.group(1).upper()] = float(m.group(2)) * 1e-15
    for net in ("LIP", "LIN", "IFIP", "IFIN"):
        if net not in caps:
            raise BenchError(f"{path}: no wiring estimate on {net}")
    return caps


def run_deck(name, params, run_dir, body=None, fallback=None):
    """Write run folder deck NAME.sp (title, header, cells, coils, params, body) and run it.
    A fallback line (an .option) is added to a second run when the first fails; the first
    run's log is kept as NAME_first.log. Returns the number of fallbacks taken (0 or 1)."""
    src = body or os.path.join(ROOT, DECKS, name + ".sp")
    with open(src) as fh:
        lines = fh.read().splitlines()
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {os.path.join(ROOT, 'models', 'coil.sp')}"]
    if params:
        head.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()))
    try:
        run_ngspice(name, head + lines[1:], run_dir)
        return 0
    except BenchError as e:
        if not fallback:
            raise
        print(f"kazmix.model_bench: {e}; run again with {fallback}", file=sys.stderr)
        os.replace(os.path.join(run_dir, name + ".log"), os.path.join(run_dir, name + "_first.log"))
    run_ngspice(name, head + [fallback] + lines[1:], run_dir)
    return 1


def run_ngspice(name, lines, run_dir):
    # an output left by an earlier run must not pass for this one's
    for ln in lines:
        m = re.match(r"\s*wrdata\s+(\S+)", ln, re.I)
        if m and os.path.exists(os.path.join(run_dir, m.group(1))):
            os.remove(os.path.join(run_dir, m.group(1)))
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    log = os.path.join(run_dir, name + ".log")
    try:
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=fh,
                                stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60).returncode
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {RUN_MINUTES} minutes") from None
    with open(log) as fh:
        text = fh.read()
    bad = re.search(r"^.*(error|aborted|timestep too small|no convergence).*$", text, re.I | re.M)
    if rc != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad.group(0).strip() if bad else f'exit {rc}'})")


def conversion_deck(run_dir):
    """benches/conversion.sp with its includes made absolute, run to the end of its first window:
    the I/Q relation needs one, and the second serves the conversion bench's off-grid check."""
    with open(os.path.join(ROOT, "benches", "conversion.sp")) as fh:
        text = fh.read()
    bench = os.path.join(ROOT, "benches")
    text = re.sub(r"^\.include\s+(\S+)", lambda m: ".include " + os.path.normpath(
        os.path.join(bench, m.group(1))), text, flags=re.M)
    text, n = re.subn(r"^tran 0\.5p 6\.25n ", "tran 0.5p 4.25n ", text, flags=re.M)
    if n != 1:
        raise BenchError("benches/conversion.sp: no 6.25 ns transient to end at 4.25 ns")
    path = os.path.join(run_dir, "conversion_src.sp")
    with open(path, "w") as fh:
        fh.write(text)
    return path


# ---- block figures ----------------------------------------------------------------------------

def tone(d, name, f):
    return ms.tone(d["time"], d[name], f, *WINDOW)


def lo_of(f_rf):
    """The LO of a band point: F_IF below it, so the RF is the upper sideband."""
    return f_rf - F_IF


def side_load(y_d, f):
    """A differential admittance y_d = i_d / v_d (i_d = (i_p - i_n) / 2, v_d = v_p - v_n) as the
    capacitance and conductance on each pin: a side sees i_p / v_p = 2 y_d."""
    return 2 * y_d.imag / (2 * math.pi * f), 2 * y_d.real


def core_figures(run_dir, f_rf, f_lo):
    """The core at one LO amplitude and frequency: G_core = i_IF / v_bases and Y_in at the RF,
    the LO input admittance, the quad and transconductor currents a side, tail level and IF
    offset. Upper sideband only: the IF is f_rf - f_lo, and a lower one fails."""
    f_if = f_rf - f_lo
    if not f_if > 0:
        raise BenchError(f"RF {f_rf / 1e9:g} GHz lies below its LO {f_lo / 1e9:g} GHz: "
                         "the model reads the upper sideband only")
    d = ms.read_wrdata(os.path.join(run_dir, "m_core.txt"),
                       ("time", "rf", "irf", "lo", "ilo", "ifi", "ifq", "iifi", "iifq", "iq",
                        "ivss", "tail", "vgbi", "vgbq"))
    # settled: the IF tones and bleed gate biases of the window and of the one 1 ns earlier agree
    early = (WINDOW[0] - 1e-9, WINDOW[1] - 1e-9)
    for ch in ("iifi", "iifq"):
        ms.periodic(ms.tone(d["time"], d[ch], f_if, *early), tone(d, ch, f_if), f"core run {ch}")
    for node in ("vgbi", "vgbq"):
        ms.periodic(ms.tone(d["time"], d[node], 0, *early).real, tone(d, node, 0).real,
                    f"core run {node}", volts=True, limit_v=ms.PERIODIC_BIAS_V)
    rf = tone(d, "rf", f_rf)
    lo = tone(d, "lo", f_lo)
    out = {"g_i": tone(d, "iifi", f_if) / rf, "g_q": tone(d, "iifq", f_if) / rf,
           "y_in": tone(d, "irf", f_rf) / rf}
    out.update(lo_amp=abs(lo), y_lo=tone(d, "ilo", f_lo) / lo,
               i_quad=-tone(d, "iq", 0).real, i_gm=tone(d, "ivss", 0).real / 4,
               v_tail=tone(d, "tail", 0).real,
               offset_i=tone(d, "ifi", 0).real, offset_q=tone(d, "ifq", 0).real)
    if not out["i_quad"] > 0 or not out["i_gm"] > 0:
        raise BenchError("the core run carries no quad or transconductor current")
    return out


def lobuf_figures(run_dir, f_lo):
    """The LO buffer's differential swing at f_lo and its output DC level."""
    d = ms.read_wrdata(os.path.join(run_dir, "m_lobuf.txt"), ("time", "lo", "lodc"))
    t, w = d["time"], (1e-9, 3e-9)
    return abs(ms.tone(t, d["lo"], f_lo, *w)), ms.tone(t, d["lodc"], 0, *w).real


def match_figures(run_dir):
    a = ms.read_wrdata(os.path.join(run_dir, "m_match.txt"), ("frequency", "z11", "z21", "z12", "z22"))
    return {k: a[k] for k in ("z11", "z21", "z12", "z22")} | {"f": np.real(a["frequency"])}


def noise_at(path, f, column="onoise_spectrum"):
    a = ms.read_wrdata(path, ("frequency", column))
    k = int(np.argmin(np.abs(np.real(a["frequency"]) - f)))
    if abs(a["frequency"][k] - f) > 1:
        raise BenchError(f"{path}: no point at {f:.4g} Hz")
    return float(np.real(a[column][k])) ** 2


def circuit_iq(run_dir):
    """The whole circuit's conversion run: I and Q gain (dB) and the I/Q relation rho, delta."""
    conv = ms.read_wrdata(os.path.join(run_dir, "conv.txt"), ("time", "rf", "ifi", "ifq", "p"))
    tn = ms.if_tones(conv, 79e9)
    rho, delta = md.iq_relation(tn["ifi"], tn["ifq"])
    return ms.gain_db(tn["ifi"], tn["rf"]), ms.gain_db(tn["ifq"], tn["rf"]), rho, delta


def chirp_with_relation(c_i, rho, delta, offset, noise_v2hz):
    """The chirp with Q made from I by the circuit's relation: c_Q = c_I rho e^(-j delta)."""
    def c_q(f):
        return c_i(f) * rho * np.exp(-1j * math.radians(delta))
    return md.chirp_range(c_i, c_q, offset, noise_v2hz)


# ---- the bench --------------------------------------------------------------------------------

def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise BenchError(f"${key} is not set: the model bench runs under signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    caps = wire_caps()

    def lo_swing(f_lo, y_lo):
        """The LO buffer's swing at f_lo into the wiring and the core's LO input y_lo."""
        c_lo, g_lo = side_load(y_lo, f_lo) if y_lo is not None else (0.0, 0.0)
        if g_lo < 0:
            raise BenchError(f"the core's LO input conductance at {f_lo / 1e9:g} GHz is negative "
                             f"({g_lo * 1e3:.3g} mS a side)")
        run_deck("lobuf", {"f_lo": f_lo, "c_lo": c_lo, "g_lo": max(g_lo, 1e-9),
                           "c_wire": caps["LIP"]}, run_dir)
        return lobuf_figures(run_dir, f_lo)

    # LO buffer, first pass: its DC level, loaded by the wiring alone
    lo_dc = vdd - lo_swing(F_LO, None)[1]

    # core at one band point and LO EMF; KLU first, the sparse solver if KLU loses the run
    a_rf = md.source_emf(P_SMALL) / 2       # a side, as the fixture's -40 dBm source

    fallbacks = []

    def core_run(f_rf, a_lo, tag):
        fallbacks.append(run_deck("core", {"f_lo": lo_of(f_rf), "f_rf": f_rf, "a_lo": a_lo,
                                           "lo_dc": lo_dc, "a_rf": a_rf, "c_if": caps["IFIP"]},
                                  run_dir, fallback=".option sparse"))
        fig = core_figures(run_dir, f_rf, lo_of(f_rf))
        os.replace(os.path.join(run_dir, "m_core.txt"), os.path.join(run_dir, f"m_core_{tag}.txt"))
        return fig

    # the band's centre, LO amplitude swept
    sweep = [core_run(79e9, a_lo, f"79g_{k}") for k, a_lo in enumerate(A_LO_SWEEP)]
    amps = np.array([c["lo_amp"] for c in sweep])

    def centre(key):
        return np.array([c[key] for c in sweep])

    def at_centre(key, a):
        return md.at_lo(amps, centre(key), a)

    # LO buffer into the core's LO input: two passes, the load taken at the swing found
    a_buf = float(np.mean(amps))
    for _ in range(2):
        y_lo = at_centre("y_lo", a_buf)
        a_buf = lo_swing(F_LO, y_lo)[0]
    swing = {79e9: a_buf}

    # the band's edges, each with its own LO: the core driven to the buffer's swing there (the
    # load and the EMF taken from the centre), then the buffer into the load read at that LO
    edge = {}
    for f in BAND:
        if f == 79e9:
            continue
        a_guess = lo_swing(lo_of(f), y_lo)[0]
        edge[f] = core_run(f, md.at_lo(amps, np.array(A_LO_SWEEP), a_guess), f"{f / 1e9:.0f}g")
        swing[f] = lo_swing(lo_of(f), edge[f]["y_lo"])[0]

    def core_at(key, f=79e9):
        """A core figure of band point f at the LO buffer's swing there. At an edge, the run's
        figure moved from its own LO amplitude to the swing by the centre's LO dependence."""
        if f == 79e9:
            return at_centre(key, swing[f])
        return md.moved_to_swing(edge[f][key], edge[f]["lo_amp"], amps, centre(key), swing[f])

    g_i = {f: core_at("g_i", f) for f in BAND}
    g_q = {f: core_at("g_q", f) for f in BAND}
    y_in = {f: core_at("y_in", f) for f in BAND}
    i_quad, i_gm, v_tail = core_at("i_quad"), core_at("i_gm"), core_at("v_tail")

    # transconductors' DC transfer with the tails held
    run_deck("gmdc", {"lo_dc": lo_dc, "v_tail": v_tail}, run_dir)
    dc = ms.read_wrdata(os.path.join(run_dir, "m_gmdc.txt"), ("v-sweep", "igm"))
    v_d, i_d = dc["v-sweep"], dc["igm"]
    gm_dc = float(np.gradient(i_d, v_d)[int(np.argmin(np.abs(v_d)))])

    # match, loaded by the core's input at 79 GHz for its noise
    y79 = y_in[79e9]
    c_in, g_in = side_load(y79, 79e9)
    run_deck("match", {"c_in": c_in, "g_in": g_in}, run_dir)
    mt = match_figures(run_dir)
    n_match = noise_at(os.path.join(run_dir, "m_match_noise.txt"), 79e9, "inoise_spectrum")

    # IF network
    run_deck("ifload", {"i_q": i_quad, "c_if": caps["IFIP"]}, run_dir)
    zf = ms.read_wrdata(os.path.join(run_dir, "m_ifload.txt"), ("frequency", "zif"))
    f_if_axis = np.real(zf["frequency"])

    def z_if(f):
        return np.interp(f, f_if_axis, zf["zif"].real) + 1j * np.interp(f, f_if_axis, zf["zif"].imag)
    n_if = noise_at(os.path.join(run_dir, "m_ifload_noise.txt"), F_IF)

    # model: gain against RF frequency, per channel, from the port
    def z_match(f):
        return [np.interp(f, mt["f"], mt[k].real) + 1j * np.interp(f, mt["f"], mt[k].imag)
                for k in ("z11", "z21", "z12", "z22")]

    def y_core(f):
        return md.over_band(BAND, np.array([y_in[b] for b in BAND]), f)

    def gain(f, channel, f_if=F_IF):
        g = md.over_band(BAND, np.array([(g_i if channel == "i" else g_q)[b] for b in BAND]), f)
        return md.conversion_gain(md.match_transfer(*z_match(f), y_core(f)), g, z_if(f_if))

    cg_i, cg_q = gain(79e9, "i"), gain(79e9, "q")

    # the whole circuit's conversion run: its gain and its I/Q relation
    run_deck("conversion", None, run_dir, body=conversion_deck(run_dir))
    circuit_i, circuit_q, rho, delta = circuit_iq(run_dir)
    mismatch_db, phase_err = md.iq_imbalance(rho, delta)

    # compression at the bases for the port's available power
    z79 = z_match(79e9)
    h79 = md.match_transfer(*z79, y79)
    z_in79 = md.input_impedance(*z79, y79)
    h_emf = h79 * md.port_share(z_in79)
    switched = md.quad_current(v_d, i_d, i_quad, md.tail_efficiency(g_i[79e9], gm_dc))

    def drop(p_dbm):
        return md.gain_drop_db(switched, abs(h_emf) * md.source_emf(P_SMALL),
                               abs(h_emf) * md.source_emf(p_dbm))

    # noise estimate and the chirp
    cg_emf = cg_i * md.port_share(z_in79)
    nf = md.nf_dsb_estimate(temp, n_match, i_gm, gm_dc, h_emf, n_if, cg_emf)
    f_b = md.beat_frequency(md.CHIRP["range"], md.CHIRP["bandwidth"], md.CHIRP["duration"])

    def c_i(f):
        return np.array([gain(x, "i", f_b) * md.port_share(md.input_impedance(*z_match(x), y_core(x)))
                         for x in np.atleast_1d(f)])

    f_grid = np.linspace(76.9e9, 81.1e9, 43)
    c_grid = c_i(f_grid)

    def c_interp(f):
        return np.interp(f, f_grid, c_grid.real) + 1j * np.interp(f, f_grid, c_grid.imag)

    noise_out = md.output_noise(nf, temp, cg_emf)
    offset = (core_at("offset_i"), core_at("offset_q"))
    r_found, f_ax, spec = chirp_with_relation(c_interp, rho, delta, offset, noise_out)

    figs = {
        "gain_i_db": md.db20(cg_i), "gain_q_db": md.db20(cg_q),
        "circuit_gain_i_db": circuit_i, "circuit_gain_q_db": circuit_q,
        "gain_error_db": max(abs(md.db20(cg_i) - circuit_i), abs(md.db20(cg_q) - circuit_q)),
        "match_db": md.db20(h79),
        "core_ms": abs(g_i[79e9]) * 1e3, "if_load_ohm": abs(z_if(F_IF)),
        "lo_amp_v": a_buf, "lo_drop_v": lo_dc, "gm_dc_ms": gm_dc * 1e3,
        "gain_drop_db": drop(P_LARGE),
        "iq_gain_mismatch_db": mismatch_db, "iq_phase_error_deg": phase_err,
        "irr_db": md.image_rejection_db(rho, phase_err),
        "offset_i_mv": offset[0] * 1e3, "offset_q_mv": offset[1] * 1e3,
        "nf_dsb_db": nf,
        "range_m": r_found, "range_error_m": abs(r_found - md.CHIRP["range"]),
        "solver_fallbacks": sum(fallbacks),
    }
    for f in BAND:
        tag = f"{f / 1e9:.0f}g"
        figs[f"lo_amp_{tag}_v"] = swing[f]
        for ch in ("i", "q"):
            figs[f"gain_{ch}_{tag}_db"] = md.db20(gain(f, ch))
    for k, v in figs.items():
        if not math.isfinite(v):
            raise BenchError(f"{k} is not finite")
        print(f"{k} = {v:.6g}", flush=True)

    # curves for the datasheet's plots, after the figures: one that can't be drawn is named in
    # model.json with its reason, and make plots fails on it
    f_band = np.linspace(76e9, 81e9, 21)
    p_axis = np.arange(-40.0, -9.0, 1.0)
    curves = {
        "band_ghz": lambda: list(f_band / 1e9),
        "gain_i_db": lambda: [md.db20(gain(f, "i")) for f in f_band],
        "gain_q_db": lambda: [md.db20(gain(f, "q")) for f in f_band],
        "s11_ghz": lambda: list(mt["f"] / 1e9),
        "s11_db": lambda: list(md.s11_db(np.array([md.input_impedance(*z_match(f), y_core(f))
                                                   for f in mt["f"]]))),
        "pin_dbm": lambda: list(p_axis),
        "gain_pin_db": lambda: [md.db20(cg_i) - drop(p) for p in p_axis],
        "beat_mhz": lambda: list(f_ax / 1e6),
        "beat_db": lambda: list(20 * np.log10(spec / spec.max() + 1e-12)),
        "beat_true_mhz": lambda: f_b / 1e6,
    }
    out = {"figures": figs, "not_drawn": {}}
    for key, make in curves.items():
        try:
            out[key] = make()
        except Exception as e:      # a plot curve: named, never a stop after the figures
            out["not_drawn"][key] = str(e)
            print(f"kazmix.model_bench: curve {key} not drawn: {e}", file=sys.stderr)
    with open(os.path.join(run_dir, "model.json"), "w") as fh:
        json.dump(out, fh)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ms.MeasureError, md.ModelError, OSError, KeyError, ValueError) as e:
        print(f"kazmix.model_bench: error: {e}", file=sys.stderr)
        sys.exit(1)
