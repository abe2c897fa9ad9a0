# ==========================================================================
# measure.py    figures of the Kazmix benches from their runs
# ==========================================================================
"""Kazmix measurements: figures from the ngspice output of the benches under benches/.

Each bench deck writes its waveforms or sweeps with `wrdata` (single time scale, vector names
on the first line) into its run folder ($SIGNOFF_DIR); `python3 -m kazmix.measure BENCH` reads
them there and prints the bench's figures as `name = number` lines. A missing, empty or
garbled file, a window the run does not cover, a tone that is not coherent, or a window in
which the IF or a bias still drifts stops with an error on stderr, exit status 1 and no figure.

Conventions: the RF lies above the LO in every bench, and a tone's phase is that of
A cos(2 pi f t + phase) against absolute time. The I/Q phase error is
|wrap(angle(I) - angle(Q) - 90 deg)|, so an inverted Q reads 180 deg.
"""
import argparse
import math
import os
import sys

import numpy as np

GRID_HZ = 0.5e9         # every tone of the benches is a multiple of this
DT = 0.25e-12           # resampling step of transient waveforms, finer than the 0.5 ps step
SETTLE_S = 2.25e-9      # the window starts this long after the LO turns on (1.75 ns left the bleed gate bias 2.2 mV from still at fast_hot)
WINDOW_S = 2e-9         # one coherent window: one period of the 0.5 GHz grid
# Settledness inside the one window, as the bleed gates recover slowly after the LO starts.
# The tone and the DC level are each fitted with a linear drift, and the drift over the window
# must stay within what two successive windows were allowed to differ by (0.05 dB and 0.5 deg
# on a tone, 0.5 mV on a DC level).
PERIODIC_DB = 0.05
PERIODIC_DEG = 0.5
PERIODIC_V = 0.5e-3
# A bias node (the bleed gates VGBI, VGBQ) may drift 2 mV over the window: 12 uA of bleed
# current at 6.2 mS a PMOS, under 1 % of the quad current.
PERIODIC_BIAS_V = 2e-3
# The IF's drift fit reaches 0.5 ns back into the settle, so the run must have settled 1.25 ns
# after the LO turns on, and takes the grid's harmonics up to 2.5 GHz as static (mismatch puts
# the IF's second at -60 dBc, the bleed gate bias carries 1.3 mV at 1 GHz at -22 dBm).
FIT_LEAD_S = 0.5e-9
FIT_HARMONICS = 5
# A tone off the 0.5 GHz grid within 40 dB of the IF tone means the circuit oscillates or has
# not settled.
SPUR_DBC = -40.0


class MeasureError(Exception):
    """A figure can't be measured from what the run wrote."""


# ---- reading ngspice output -------------------------------------------------------------------

def read_wrdata(path, need=()):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {name: array}; the first column is the scale (time or frequency). A complex
    vector (ac) comes as two columns that share a name, joined here to one complex array.
    """
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing (the simulation wrote no output)")
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: empty or too short ({len(lines)} lines)")
    names = lines[0].split()
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise MeasureError(f"{path}:{k}: not a row of numbers: {ln[:60]!r}") from None
    width = {len(r) for r in rows}
    if len(width) != 1:
        raise MeasureError(f"{path}: rows of unequal length {sorted(width)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    # ngspice names a complex vector (ac) twice, for its real and imaginary columns; a scale
    # written again as a vector (noise's 'wrdata all') is dropped
    out = {names[0]: data[:, 0]}
    j = 1
    while j < len(names):
        nm = names[j]
        if nm == names[0]:
            j += 1
        elif j + 1 < len(names) and names[j + 1] == nm:
            out[nm] = data[:, j] + 1j * data[:, j + 1]
            j += 2
        else:
            out[nm] = data[:, j]
            j += 1
    for nm in need:
        if nm not in out:
            raise MeasureError(f"{path}: no vector {nm!r} (has {', '.join(names)})")
    return out


def read_raw_ascii(path, need=()):
    """Vectors of an ngspice ASCII raw file (set filetype=ascii; write FILE): {name: array}.

    Used where a plot holds more vectors, or longer names, than wrdata writes cleanly (the
    noise bench's per-device contributions).
    """
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing (the simulation wrote no output)")
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ivals = lines.index("Values:")
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    names = []
    for ln in lines[iv + 1:iv + 1 + nvar]:
        parts = ln.split()
        if len(parts) < 3:
            raise MeasureError(f"{path}: garbled variable line {ln!r}")
        names.append(parts[1])
    nums = []
    for ln in lines[ivals + 1:]:
        parts = ln.split()
        if not parts:
            continue
        try:
            nums.append(float(parts[-1]))
        except ValueError:
            raise MeasureError(f"{path}: not a number: {ln[:60]!r}") from None
    if npts < 1 or len(nums) != nvar * npts:
        raise MeasureError(f"{path}: {len(nums)} values for {nvar} vectors of {npts} points")
    arr = np.array(nums).reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{path}: holds nan or inf")
    out = {nm: arr[:, j] for j, nm in enumerate(names)}
    for nm in need:
        if nm not in out:
            raise MeasureError(f"{path}: no vector {nm!r}")
    return out


def resample(t, x, t0, t1, dt=DT):
    """x on the uniform grid t0, t0 + dt, ... < t1 (linear interpolation of the run's points)."""
    if t[0] > t0 + 1e-15 or t[-1] < t1 - 1e-15:
        raise MeasureError(f"window {t0:.3g}-{t1:.3g} s lies outside the run ({t[0]:.3g}-{t[-1]:.3g} s)")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    n = int(round((t1 - t0) / dt))
    tg = t0 + dt * np.arange(n)
    return tg, np.interp(tg, t, x)


# ---- tones ------------------------------------------------------------------------------------

def coherent(f, t0, t1, grid=GRID_HZ):
    """True when f is a multiple of the grid and the window holds whole grid periods."""
    cycles = (t1 - t0) * grid
    return (abs(f / grid - round(f / grid)) < 1e-6 and abs(cycles - round(cycles)) < 1e-6
            and round(cycles) >= 1)


def tone(t, x, f, t0, t1):
    """Complex amplitude A e^(j phase) of A cos(2 pi f t + phase) over a coherent window."""
    if not coherent(f, t0, t1):
        raise MeasureError(f"{f:.4g} Hz is not coherent in the window {t0:.3g}-{t1:.3g} s")
    tg, xg = resample(t, x, t0, t1)
    if f == 0:
        return complex(np.mean(xg))
    return complex(2.0 / len(xg) * np.sum(xg * np.exp(-2j * np.pi * f * tg)))


def db20(x):
    if x <= 0:
        raise MeasureError(f"no tone to take the logarithm of ({x:g})")
    return 20.0 * math.log10(x)


def wrap_deg(a):
    """Angle in degrees folded to (-180, 180]."""
    w = (a + 180.0) % 360.0 - 180.0
    return 180.0 if w == -180.0 else w


def gain_db(out, inp):
    """Voltage gain in dB from two complex tone amplitudes."""
    return db20(abs(out)) - db20(abs(inp))


def iq_errors(i_tone, q_tone):
    """I/Q gain mismatch (dB, >= 0) and phase error (deg) of the two IF tones.

    The phase error is |wrap(angle(I) - angle(Q) - 90)|. With the RF above the LO, Q lags I by
    90 deg at the IF, so an inverted Q reads 180 deg.
    """
    mismatch = abs(gain_db(i_tone, q_tone))
    d = math.degrees(np.angle(i_tone)) - math.degrees(np.angle(q_tone)) - 90.0
    return mismatch, abs(wrap_deg(d))


def spread_db(gains):
    """Gain spread over the band: the worse channel's max - min. gains: {channel: [dB, ...]}."""
    if not gains or any(len(g) < 2 for g in gains.values()):
        raise MeasureError("a spread needs at least two frequencies a channel")
    return max(max(g) - min(g) for g in gains.values())


def compression_drop(small, large):
    """Gain drop from small to large signal, the worse channel. small, large: {channel: dB}."""
    if set(small) != set(large) or not small:
        raise MeasureError("small- and large-signal gains name different channels")
    return max(small[c] - large[c] for c in small)


def off_grid_dbc(t, x, ref, t0, t1, grid=GRID_HZ, fmax=200e9):
    """Largest spectral line off the grid, in dB below the complex tone amplitude ref.

    The window must hold an even number of grid periods' halves: with T = 2 k / grid the bins
    lie at multiples of grid / (2 k), and all bins that are no multiple of the grid are off it.
    """
    span = (t1 - t0) * grid
    if abs(span - round(span)) > 1e-6 or round(span) < 2:
        raise MeasureError("an off-grid check needs a window of at least two grid periods")
    tg, xg = resample(t, x, t0, t1)
    spec = 2.0 / len(xg) * np.abs(np.fft.rfft(xg - np.mean(xg)))
    freqs = np.fft.rfftfreq(len(xg), DT)
    k = int(round(span))
    idx = np.arange(len(freqs))
    off = (idx % k != 0) & (freqs <= fmax)
    return db20(max(spec[off].max(), 1e-30)) - db20(abs(ref))


def periodic(first, second, what, volts=False, limit_v=PERIODIC_V):
    """Fail unless a tone (or DC level) at the start and at the end of the window agree."""
    if volts:
        if abs(first - second) > limit_v:
            raise MeasureError(f"{what}: drifts {abs(first - second) * 1e3:.2f} mV over the window "
                               f"(limit {limit_v * 1e3:.1f} mV): not settled")
        return
    ddb = abs(gain_db(first, second))
    ddeg = abs(wrap_deg(math.degrees(np.angle(first) - np.angle(second))))
    if ddb > PERIODIC_DB or ddeg > PERIODIC_DEG:
        raise MeasureError(f"{what}: drifts {ddb:.3f} dB and {ddeg:.2f} deg over the window "
                           f"(limits {PERIODIC_DB} dB, {PERIODIC_DEG} deg): not settled")


def boxcar(t, x, length):
    """Moving average of x over a span of the given length, centred, on the run's own points
    (the integral of the piecewise-linear waveform, so the length needs no whole number of
    points). Nulls every multiple of 1 / length, passes DC and a ramp unchanged."""
    integral = np.concatenate([[0.0], np.cumsum((x[1:] + x[:-1]) / 2 * np.diff(t))])
    return (np.interp(t + length / 2, t, integral) - np.interp(t - length / 2, t, integral)) / length


def drift_fit(t, x, f, t0, t1, f_lo, f_rf, lead=FIT_LEAD_S, harmonics=FIT_HARMONICS, grid=GRID_HZ):
    """DC level and tone at f over a window t0-t1, each with a linear drift.

    Model: x = c0 + c1 u + Re((A + B u) exp(j 2 pi f t)) + the grid's harmonics up to the
    given one, u = (t - t_mid) / (t1 - t0), fitted by least squares from t0 - lead to t1. The
    lead reaches back past one grid period, so a drift can't pass for periodic content (a
    ramp over one period is a sawtooth of the grid). Two moving averages of one LO and one RF
    period first null the LO and RF and their harmonics, which would leak into a fit that is
    not coherent; the tone is corrected for their sinc. Returns {"dc", "dc_start", "dc_end",
    "tone", "tone_start", "tone_end"}: the values at the window's centre and at its two ends.
    f = 0 fits the DC level alone (the grid's harmonics still static).
    """
    if not coherent(f, t0, t1, grid):
        raise MeasureError(f"{f:.4g} Hz is not coherent in the window {t0:.3g}-{t1:.3g} s")
    k_tone = int(round(f / grid))
    if k_tone > harmonics:
        raise MeasureError(f"a drift fit takes tones up to {harmonics * grid:.3g} Hz, not {f:.4g} Hz")
    edge = (1 / f_lo + 1 / f_rf) / 2
    if t[0] > t0 - lead - edge or t[-1] < t1 - 1e-15:
        raise MeasureError(f"the drift fit needs the run from {(t0 - lead - edge) * 1e9:.3g} ns "
                           f"to {t1 * 1e9:.3g} ns")
    smooth = boxcar(t, boxcar(t, x, 1 / f_lo), 1 / f_rf)
    last = min(t1, t[-1] - edge)            # the averages' last half span lacks its right side
    tg, xg = resample(t, smooth, t0 - lead, last)
    u = (tg - (t0 + t1) / 2) / (t1 - t0)
    cols = [np.ones_like(u), u]
    for k in range(1, harmonics + 1):
        cols += [np.cos(2 * np.pi * k * grid * tg), np.sin(2 * np.pi * k * grid * tg)]
    if k_tone:
        cols += [u * cols[2 * k_tone], u * cols[2 * k_tone + 1]]
    a = np.array(cols).T
    scale = np.linalg.norm(a, axis=0)
    coef, _, rank, sv = np.linalg.lstsq(a / scale, xg, rcond=None)
    if rank < a.shape[1] or sv[0] / sv[-1] > 1e3:
        raise MeasureError("the drift fit is ill-conditioned: too short a lead for its harmonics")
    coef = coef / scale
    out = {"dc": coef[0], "dc_start": coef[0] - coef[1] / 2, "dc_end": coef[0] + coef[1] / 2}
    if k_tone:
        gain = np.sinc(f / f_lo) * np.sinc(f / f_rf)      # the averages at f
        tone_c = complex(coef[2 * k_tone], -coef[2 * k_tone + 1]) / gain
        drift = complex(coef[-2], -coef[-1]) / gain
        out.update(tone=tone_c, tone_start=tone_c - drift / 2, tone_end=tone_c + drift / 2)
    return out


# ---- S11 --------------------------------------------------------------------------------------

def s11_db_from_z(f, z, z0=100.0):
    """|S11| in dB of an input impedance z (complex array) against z0, through scikit-rf."""
    import skrf
    z = np.asarray(z, dtype=complex)
    if z.size == 0:
        raise MeasureError("no impedance points")
    freq = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="hz")
    s = (z - z0) / (z + z0)
    net = skrf.Network(frequency=freq, s=s.reshape(-1, 1, 1), z0=z0)
    return np.asarray(net.s_db[:, 0, 0])


def reflection_db(v, i, z0=100.0):
    """|S11| in dB from complex tone amplitudes of port voltage v and current i into the port."""
    a = v + z0 * i
    b = v - z0 * i
    if abs(a) == 0:
        raise MeasureError("no incident wave")
    return db20(abs(b)) - db20(abs(a)) if abs(b) > 0 else -300.0


# ---- stability --------------------------------------------------------------------------------

def kick_ratio(t, x, t_kick, early=(0.0, 0.5e-9), late=(1.0e-9, 1.5e-9)):
    """Ringing 1.0-1.5 ns after a kick over the first 0.5 ns: peak deviations from the level
    just before the kick."""
    if t[0] > t_kick - 20e-12 or t[-1] < t_kick + late[1]:
        raise MeasureError("the run does not cover the kick and its late window")
    tg, xg = resample(t, x, t_kick - 20e-12, t_kick + late[1])
    base = xg[0]
    rel = tg - t_kick
    e = np.abs(xg[(rel >= early[0]) & (rel < early[1])] - base).max()
    la = np.abs(xg[(rel >= late[0]) & (rel < late[1])] - base).max()
    if e <= 0:
        raise MeasureError("the kick moved nothing")
    return la / e


def loop_gain(tv, ti):
    """Loop gain from Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2).

    tv = -v(driving side) / v(load side) under series voltage injection; ti = -i(from the
    driving side) / i(into the load) under current injection at the same node.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(f, loop):
    """Phase margin in degrees of a loop gain T(f), 180 + phase(T) where |T| falls through 1.

    The phase is unwrapped from the lowest frequency, where T must be real: 0 deg for negative
    feedback. A regenerative loop (T < 0 there, the sense inputs swapped) starts at -180 deg,
    the inversion counted as lag, so it reads its negative-feedback margin less 180 deg; with
    |T| > 1 at DC it is unstable whatever the phase at the crossover, so it never reads above 0.
    One that has latched to a rail keeps |T| far below 1 and no definite sign where the
    simulator found its operating point: not negative feedback either, it reads -180 deg.
    """
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if f.size < 3 or np.any(np.diff(f) <= 0):
        raise MeasureError("a loop-gain sweep needs rising frequencies")
    if not np.all(np.isfinite(loop)):
        raise MeasureError("the loop gain holds nan or inf")
    mag = np.abs(loop)
    negative_feedback = loop[0].real > abs(loop[0].imag)
    if mag[0] <= 1.0:
        if negative_feedback:
            raise MeasureError(f"loop gain {mag[0]:.3g} at the lowest frequency: no crossover")
        return -180.0
    if abs(loop[0].imag) > abs(loop[0].real):
        raise MeasureError(f"the loop gain is not real at the lowest frequency ({f[0]:.3g} Hz): "
                           "the sweep starts too high")
    below = np.nonzero(mag < 1.0)[0]
    if below.size == 0:
        raise MeasureError("the loop gain stays above 1 over the whole sweep")
    k = below[0]
    ph = np.degrees(np.unwrap(np.angle(loop)))
    if not negative_feedback:
        ph -= 360.0 * math.ceil((ph[0] + 90.0) / 360.0)      # start near -180 deg
    # interpolate on log |T| against log f
    lm = np.log(mag[k - 1:k + 1])
    w = (0.0 - lm[0]) / (lm[1] - lm[0])
    pm = 180.0 + ph[k - 1] + w * (ph[k] - ph[k - 1])
    return pm if negative_feedback else min(pm, 0.0)


# ---- benches ----------------------------------------------------------------------------------
# Each reads the files its deck wrote in the run folder and returns {figure: value}.

F_LO = 78.5e9
F_RF = 79.0e9
F_IF = 0.5e9
HEADROOM_F_LO = 75.5e9      # the headroom bench's LO: the band's lowest, the largest LO swing
HEADROOM_F_RF = 76.0e9


def windows(t):
    """The coherent windows of a transient: from SETTLE_S on, whole WINDOW_S periods."""
    n = int(math.floor((t[-1] - SETTLE_S) / WINDOW_S + 1e-9))
    if n < 1:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.3g} ns: no settled {WINDOW_S * 1e9:.0f} ns window")
    return [(SETTLE_S + k * WINDOW_S, SETTLE_S + (k + 1) * WINDOW_S) for k in range(n)]


def settled_bias(d, t0, t1, f_lo, f_rf, nodes=("vgbi", "vgbq"), harmonics=3):
    """Fail unless each bleed gate bias holds still over the window: a drift fit of its DC
    level in the window alone, with the grid's harmonics up to the given one static (the IF's
    rectified common mode puts 1.3 mV at 1 GHz on it at -22 dBm; the s11 bench's three RF
    tones beat at up to 5 GHz)."""
    for node in nodes:
        if node not in d:
            raise MeasureError(f"no vector {node!r}: the settledness of the bleed gate bias can't be checked")
        fit = drift_fit(d["time"], d[node], 0.0, t0, t1, f_lo, f_rf, lead=0.0, harmonics=harmonics)
        periodic(fit["dc_start"], fit["dc_end"], f"{node} (bleed gate bias)", volts=True,
                 limit_v=PERIODIC_BIAS_V)


def if_tones(d, f_rf, f_if=F_IF, channels=("ifi", "ifq"), spurs=False):
    """Tones of one LO-on transient: RF at the port and each IF channel, from the last window.

    Each IF tone and DC level, and the bleed gate biases, are fitted with a linear drift over
    that window and must hold still. With spurs, the IF channels must hold no line off the
    0.5 GHz grid, the sign of an oscillation, over all the windows after the settle, at least two.
    """
    t = d["time"]
    wins = windows(t)
    t0, t1 = wins[-1]
    out = {"rf": tone(t, d["rf"], f_rf, t0, t1)}
    for ch in channels:
        fit = drift_fit(t, d[ch], f_if, t0, t1, f_rf - f_if, f_rf)
        periodic(fit["tone_start"], fit["tone_end"], f"{ch} tone")
        periodic(fit["dc_start"], fit["dc_end"], f"{ch} DC level", volts=True)
        out[ch] = fit["tone"]
        out[ch + "_dc"] = fit["dc"]
        if spurs:
            if len(wins) < 2:
                raise MeasureError("the off-grid check needs two windows after the settle")
            spur = off_grid_dbc(t, d[ch], out[ch], wins[0][0], t1)
            if spur > SPUR_DBC:
                raise MeasureError(f"{ch}: a line off the 0.5 GHz grid at {spur:.1f} dBc "
                                   f"(limit {SPUR_DBC:.0f} dBc): the circuit oscillates or has not settled")
    settled_bias(d, t0, t1, f_rf - f_if, f_rf)
    return out


def conversion(run):
    need = ("time", "rf", "ifi", "ifq", "p")
    d = read_wrdata(os.path.join(run, "conv.txt"), need)
    tn = if_tones(d, F_RF, spurs=True)
    gi, gq = gain_db(tn["ifi"], tn["rf"]), gain_db(tn["ifq"], tn["rf"])
    t0, t1 = windows(d["time"])[-1]
    power = tone(d["time"], d["p"], 0.0, t0, t1).real
    if power <= 0:
        raise MeasureError(f"supply power {power:g} W is not positive")
    return {"gain_i_db": gi, "gain_q_db": gq, "gain_min_db": min(gi, gq), "power_mw": power * 1e3}


BAND = ((76e9, "band76.txt"), (79e9, "band79.txt"), (81e9, "band81.txt"))


def band(run):
    gains = {"i": [], "q": []}
    out = {}
    for f_rf, name in BAND:
        d = read_wrdata(os.path.join(run, name), ("time", "rf", "ifi", "ifq"))
        tn = if_tones(d, f_rf)
        for ch in ("i", "q"):
            g = gain_db(tn["if" + ch], tn["rf"])
            gains[ch].append(g)
            out[f"gain_{ch}_{f_rf / 1e9:.0f}g_db"] = g
    out["spread_db"] = spread_db(gains)
    return out


def iq(run):
    d = read_wrdata(os.path.join(run, "iq.txt"), ("time", "rf", "ifi", "ifq"))
    tn = if_tones(d, F_RF)
    mism, perr = iq_errors(tn["ifi"], tn["ifq"])
    return {"gain_mismatch_db": mism, "phase_error_deg": perr,
            "offset_i_mv": tn["ifi_dc"] * 1e3, "offset_q_mv": tn["ifq_dc"] * 1e3}


def compression(run):
    gains = {}
    for level in ("small", "large"):
        d = read_wrdata(os.path.join(run, f"comp_{level}.txt"), ("time", "rf", "ifi", "ifq"))
        tn = if_tones(d, F_RF)
        gains[level] = {ch: gain_db(tn["if" + ch], tn["rf"]) for ch in ("i", "q")}
    return {"gain_small_db": min(gains["small"].values()),
            "gain_large_db": min(gains["large"].values()),
            "gain_drop_db": compression_drop(gains["small"], gains["large"])}


S11_TONES = (76e9, 79e9, 81e9)
S11_BEAT_HARMONICS = 10     # the tones and the LO beat at 0.5 to 5 GHz on the bias nodes


def s11(run):
    a = read_wrdata(os.path.join(run, "s11_ac.txt"), ("frequency", "zin"))
    sweep = s11_db_from_z(np.real(a["frequency"]), a["zin"])
    band_pts = (np.real(a["frequency"]) >= 76e9 - 1) & (np.real(a["frequency"]) <= 81e9 + 1)
    if not band_pts.any():
        raise MeasureError("the S11 sweep does not cover 76-81 GHz")
    d = read_wrdata(os.path.join(run, "s11_tran.txt"), ("time", "vd", "id"))
    t = d["time"]
    t0, t1 = windows(t)[-1]
    settled_bias(d, t0, t1, F_LO, F_RF, harmonics=S11_BEAT_HARMONICS)
    lo_on = [reflection_db(tone(t, d["vd"], f, t0, t1), tone(t, d["id"], f, t0, t1)) for f in S11_TONES]
    out = {"s11_sweep_max_db": float(sweep[band_pts].max()), "s11_lo_on_max_db": max(lo_on)}
    out["s11_max_db"] = max(out.values())
    return out


def lv_voltage_max(d, t0, t1):
    """The highest of |Vgs|, |Vds| and |Vgd| over the window, from each device's pair of
    vectors soa_NAME_g (gate over source) and soa_NAME_d (drain over source)."""
    t = d["time"]
    resample(t, t, t0, t1)          # fails unless the run covers the window
    inside = (t >= t0) & (t <= t1)
    gates = sorted(k[:-2] for k in d if k.startswith("soa_") and k.endswith("_g"))
    drains = sorted(k[:-2] for k in d if k.startswith("soa_") and k.endswith("_d"))
    if not gates or gates != drains:
        raise MeasureError(f"soa vectors not in gate and drain pairs: {sorted(set(gates) ^ set(drains)) or 'none'}")
    worst = 0.0
    for name in gates:
        vg, vd = d[name + "_g"][inside], d[name + "_d"][inside]
        worst = max(worst, np.abs(vg).max(), np.abs(vd).max(), np.abs(vg - vd).max())
    return float(worst)


def lv_gate_bulk_max(d, t0, t1):
    """The highest |Vgb| over the window: soa_NAME_b (gate over bulk) where a device gives it,
    its gate over source (soa_NAME_g) where its source is its bulk."""
    t = d["time"]
    resample(t, t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    gates = [k[:-2] for k in d if k.startswith("soa_") and k.endswith("_g")]
    if not gates:
        raise MeasureError("no soa_*_g vector")
    stray = [k for k in d if k.startswith("soa_") and k.endswith("_b") and k[:-2] not in gates]
    if stray:
        raise MeasureError(f"gate-bulk vectors of no device: {', '.join(sorted(stray))}")
    return float(max(np.abs(d.get(n + "_b", d[n + "_g"])[inside]).max() for n in gates))


def headroom(run):
    """Bias and headroom from the LO-off operating point (hd_op.txt) and an LO-on transient
    (hd_tran.txt). Vectors: vbc_*, vce_*, gmvce_*, drop_*, share_*, vsdvbe_*, lodrop_* (one per
    device or side); the transient's are taken as maxima (vce) or window means (the rest). The
    lv MOS voltages come from the same transient (hd_soa_bias.txt, hd_soa_i.txt, hd_soa_q.txt)."""
    op = read_wrdata(os.path.join(run, "hd_op.txt"))
    tr = read_wrdata(os.path.join(run, "hd_tran.txt"), ("time",))
    t = tr["time"]
    t0, t1 = windows(t)[-1]

    def pick(d, prefix):
        v = {k: d[k] for k in d if k.startswith(prefix)}
        if not v:
            raise MeasureError(f"no {prefix}* vector")
        return v

    def mean_of(prefix):
        return [tone(t, x, 0.0, t0, t1).real for x in pick(tr, prefix).values()]

    def op_of(prefix):
        return [float(x[0]) for x in pick(op, prefix).values()]

    settled_bias(tr, t0, t1, HEADROOM_F_LO, HEADROOM_F_RF)

    vce_tr = [resample(t, x, t0, t1)[1].max() for x in pick(tr, "vce_").values()]
    parts = [read_wrdata(os.path.join(run, f"hd_soa_{part}.txt"), ("time",)) for part in ("bias", "i", "q")]
    return {
        "mos_soa_max_v": max(lv_voltage_max(d, t0, t1) for d in parts),
        "mos_vgb_max_v": max(lv_gate_bulk_max(d, t0, t1) for d in parts),
        "quad_vbc_max_v": max(op_of("vbc_") + mean_of("vbc_")),
        "vce_max_v": max(vce_tr + op_of("vce_")),
        "gm_vce_min_v": min(op_of("gmvce_")),
        "if_drop_max_v": max(op_of("drop_") + mean_of("drop_")),
        # rows with both bounds: every side's value is printed and judged
        "bleed_share": op_of("share_"),
        "bleed_vsd_over_vbe_v": op_of("vsdvbe_"),
        "lo_drop_v": op_of("lodrop_") + mean_of("lodrop_"),
    }


def kick_times(t, kp):
    """The two kicks of the kick bench: kp steps 0 -> 1 V (differential) and 1 -> 2 V (common)."""
    times = []
    for level in (0.5, 1.5):
        above = np.nonzero(kp > level)[0]
        if above.size == 0:
            raise MeasureError(f"the kick source never passes {level} V")
        times.append(float(t[above[0]]))
    return times


def kick(run):
    d = read_wrdata(os.path.join(run, "kick.txt"), ("time", "tid", "tqd", "tic", "tqc", "kp"))
    t = d["time"]
    t_diff, t_cm = kick_times(t, d["kp"])
    ratios = [kick_ratio(t, d[n], t_diff) for n in ("tid", "tqd")]
    ratios += [kick_ratio(t, d[n], t_cm) for n in ("tic", "tqc")]
    return {"decay_ratio": max(ratios)}


def bleed(run):
    d = read_wrdata(os.path.join(run, "bleed.txt"), ("frequency", "zd"))
    f = np.real(d["frequency"])
    if f.min() > 10e9 + 1 or f.max() < 300e9 - 1:
        raise MeasureError("the sweep does not cover 10-300 GHz")
    g = np.real(1.0 / d["zd"])
    return {"min_conductance_ms": float(g.min() * 1e3)}


def injected_margin(run, stem):
    """Phase margin from a double injection's two files, STEM_v.txt (va on the driving side,
    vb on the load side) and STEM_i.txt (iy, from the driving side into the load)."""
    v = read_wrdata(os.path.join(run, f"{stem}_v.txt"), ("frequency", "va", "vb"))
    c = read_wrdata(os.path.join(run, f"{stem}_i.txt"), ("frequency", "iy"))
    f = np.real(v["frequency"])
    if len(f) != len(c["frequency"]) or np.any(np.abs(f - np.real(c["frequency"])) > 1e-3 * f):
        raise MeasureError("the two injections were swept over different frequencies")
    tv = -v["va"] / v["vb"]
    ti = -(c["iy"] - 1.0) / c["iy"]
    return phase_margin(f, loop_gain(tv, ti))


def cmloop(run):
    out = {f"phase_margin_{ch}_deg": injected_margin(run, f"cm_{ch}") for ch in ("i", "q")}
    out["phase_margin_deg"] = min(out.values())
    return out


def biasloop(run):
    return {"phase_margin_deg": injected_margin(run, "bl")}


# Noise (an estimate: ngspice has no periodic noise analysis). Instances of the IF side, whose
# noise at the IF reaches the output directly; the quads' share is scaled by the switching factor.
IF_SIDE = ("xifl_", "xcm_")
QUAD = ("xquad_",)
SOURCE = ("onoise_rsp", "onoise_rsn")
VT = 0.02585


def device_totals(d):
    """Each device's total output noise density (V/rtHz) from a noise1 plot: a name that
    another name extends with '_' is a total; the longer ones are its parts."""
    names = [n for n in d if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = {}
    for n in names:
        if not any(n != m and n.startswith(m + "_") for m in names):
            totals[n] = float(np.real(d[n][0]))
    if not totals:
        raise MeasureError("no device noise contributions in the noise output")
    return totals


def switching_factor(lo_diff_amp):
    """Share of the LO period in which both devices of a quad pair conduct (|v_LO| < 4 Vt)."""
    if lo_diff_amp <= 0:
        raise MeasureError("no LO at the quads")
    return 2.0 / math.pi * math.asin(min(1.0, 4.0 * VT / lo_diff_amp))


def nf_dsb(src_rf, tot_rf, n_if, g_conv):
    """DSB noise factor -> dB: F = N_tail / S_tail + N_IF / (2 S_tail g^2).

    src_rf, tot_rf: source and total noise power densities at the tails at the RF (V^2/Hz);
    n_if: the IF side's output noise power density (V^2/Hz); g_conv: IF over tail voltage of
    the converted tone. The front end's noise and the source's both fold in from two sidebands.
    """
    if src_rf <= 0 or g_conv <= 0:
        raise MeasureError("no source noise or no conversion: the estimate can't be formed")
    return 10.0 * math.log10(tot_rf / src_rf + n_if / (2.0 * src_rf * g_conv ** 2))


def noise(run):
    rf = device_totals(read_raw_ascii(os.path.join(run, "nz_rf.raw"), ("frequency", "onoise_spectrum")))
    ifc = device_totals(read_raw_ascii(os.path.join(run, "nz_if.raw"), ("frequency", "onoise_spectrum")))
    for s_name in SOURCE:
        if s_name not in rf:
            raise MeasureError(f"no contribution {s_name} of the RF source")
    src = sum(rf[s] ** 2 for s in SOURCE)
    tot = sum(v ** 2 for v in rf.values())
    loads = sum(v ** 2 for n, v in ifc.items() if any(p in n for p in IF_SIDE))
    quads = sum(v ** 2 for n, v in ifc.items() if any(p in n for p in QUAD))
    if loads <= 0:
        raise MeasureError("the IF loads make no noise: the kit's resistors are silent here")
    d = read_wrdata(os.path.join(run, "nz_tran.txt"), ("time", "tid", "ifi", "lod"))
    t = d["time"]
    t0, t1 = windows(t)[-1]
    settled_bias(d, t0, t1, F_LO, F_RF)
    g = abs(tone(t, d["ifi"], F_IF, t0, t1)) / abs(tone(t, d["tid"], F_RF, t0, t1))
    s = switching_factor(abs(tone(t, d["lod"], F_LO, t0, t1)))
    return {"nf_dsb_db": nf_dsb(src, tot, loads + s * quads, g),
            "nf_front_db": 10.0 * math.log10(tot / src), "switching_factor": s}


def main(argv=None):
    benches = {"conversion": conversion, "band": band, "iq": iq, "compression": compression,
               "s11": s11, "headroom": headroom, "kick": kick, "bleed": bleed, "cmloop": cmloop,
               "biasloop": biasloop, "noise": noise}
    ap = argparse.ArgumentParser(description="Figures of a Kazmix bench from its run folder.")
    ap.add_argument("bench", choices=sorted(benches))
    ap.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "."),
                    help="the run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    try:
        figs = benches[args.bench](args.run)
    except MeasureError as e:
        print(f"kazmix.measure {args.bench}: error: {e}", file=sys.stderr)
        return 1
    lines = []
    for k, v in figs.items():
        for x in (v if isinstance(v, list) else [v]):
            if not math.isfinite(x):
                print(f"kazmix.measure {args.bench}: error: {k} is not finite", file=sys.stderr)
                return 1
            lines.append(f"{k} = {x:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
