# ==========================================================================
# model.py    Kazmix behavioural model and its FMCW chirp
# ==========================================================================
"""The equations of the model. Every parameter is a block figure that kazmix.model_bench
measures at the corner (match Z-parameters, the core's currents and admittances against LO
amplitude, the LO buffer's swing, the IF network's impedance and noise, the transconductors'
DC transfer); the I/Q relation comes from the whole circuit's conversion run.

Conventions: a tone's complex amplitude A e^(j phase) stands for A cos(2 pi f t + phase);
delta = angle(I) - angle(Q) with the RF above the LO, 90 deg as designed and -90 deg with Q
inverted. Differential quantities: v_d = v_p - v_n, i_d = (i_p - i_n) / 2.
"""
import math

import numpy as np

K_B = 1.380649e-23
Q_E = 1.602176634e-19
C_LIGHT = 299792458.0
R_SOURCE = 100.0            # RF port, differential


class ModelError(Exception):
    """A block figure is missing, garbled or out of the model's reach."""


def _finite(name, x):
    a = np.asarray(x)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ModelError(f"block figure {name} is missing or not finite")
    return x


# ---- input match ------------------------------------------------------------------------------

def match_transfer(z11, z21, z12, z22, y_load):
    """v2 / v1 of the match two-port (port 1 the RF pins, port 2 the bases) loaded by y_load:
    H = Z21 / (Z11 (1 + Z22 Y) - Z12 Z21 Y)."""
    for n, x in (("z11", z11), ("z21", z21), ("z12", z12), ("z22", z22), ("y_in", y_load)):
        _finite(n, x)
    return z21 / (z11 * (1 + z22 * y_load) - z12 * z21 * y_load)


def input_impedance(z11, z21, z12, z22, y_load):
    """Z_in = Z11 - Z12 Z21 Y / (1 + Z22 Y)."""
    return z11 - z12 * z21 * y_load / (1 + z22 * y_load)


def s11_db(z_in, z0=R_SOURCE):
    return 20 * np.log10(np.abs((z_in - z0) / (z_in + z0)))


def port_share(z_in):
    """v_port / EMF of the 100 ohm source."""
    return z_in / (z_in + R_SOURCE)


def source_emf(p_dbm):
    """Differential EMF amplitude of a 100 ohm source of available power p_dbm: sqrt(8 R P)."""
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


# ---- core against LO swing and frequency ------------------------------------------------------

def at_lo(amps, values, a):
    """A core figure at LO amplitude a, by a parabola through the swept amplitudes (a line
    through two). Outside the sweep by more than a quarter of its span it fails."""
    amps = np.asarray(_finite("lo_amp", amps), float)
    values = np.asarray(_finite("core figure", values))
    if len(amps) < 2 or len(amps) != len(values) or len(set(np.round(amps, 9))) < len(amps):
        raise ModelError("the LO sweep needs two or more distinct amplitudes, one figure each")
    span = amps.max() - amps.min()
    if not amps.min() - span / 4 <= a <= amps.max() + span / 4:
        raise ModelError(f"LO amplitude {a:.3f} V lies outside the swept {amps.min():.3f}-{amps.max():.3f} V")
    deg = min(2, len(amps) - 1)
    if np.iscomplexobj(values):
        return complex(np.polyval(np.polyfit(amps, values.real, deg), a),
                       np.polyval(np.polyfit(amps, values.imag, deg), a))
    return float(np.polyval(np.polyfit(amps, values, deg), a))


def moved_to_swing(value, a_run, amps, sweep, a):
    """A figure read at LO amplitude a_run, moved to amplitude a by the LO dependence of a sweep
    (sweep against amps) taken at another LO frequency: value F(a) / F(a_run)."""
    return value * at_lo(amps, sweep, a) / at_lo(amps, sweep, a_run)


def over_band(freqs, values, f):
    """A figure known at three RF frequencies, at f: a parabola in f (magnitude and phase of
    a complex figure apart, so a resonance's phase turn does not cancel its magnitude)."""
    freqs = np.asarray(freqs, float)
    values = np.asarray(_finite("band figure", values))
    deg = min(2, len(freqs) - 1)
    if np.iscomplexobj(values):
        mag = np.polyval(np.polyfit(freqs, np.abs(values), deg), f)
        ph = np.polyval(np.polyfit(freqs, np.unwrap(np.angle(values)), deg), f)
        return mag * np.exp(1j * ph)
    return np.polyval(np.polyfit(freqs, values, deg), f)


# ---- conversion gain --------------------------------------------------------------------------

def conversion_gain(h_match, g_core, z_if):
    """CG = H_match G_core Z_IF: port to bases, bases to IF current (tail division and
    switching included), IF current to IF voltage across the load and the bench's."""
    return h_match * g_core * z_if


def db20(x):
    x = abs(x)
    if not x > 0:
        raise ModelError(f"no gain to take the logarithm of ({x!r})")
    return 20 * math.log10(x)


# ---- compression ------------------------------------------------------------------------------

def fundamental(fn, a, n=512):
    """Fundamental amplitude of fn(a cos theta) over one period."""
    th = 2 * np.pi * np.arange(n) / n
    return 2 / n * abs(np.sum(fn(a * np.cos(th)) * np.cos(th)))


def tail_efficiency(g_core, gm_dc):
    """e = |G_core| / ((2/pi) Gm_dc): the share of the transconductors' current that reaches
    the quads at the RF, switching loss included; (2/pi) is hard switching's conversion."""
    if not gm_dc > 0:
        raise ModelError("the transconductors' DC transconductance is not positive")
    return abs(g_core) / (2 / math.pi * gm_dc)


def quad_current(v_d, i_gm, i_quad, efficiency):
    """The switched differential current for a base drive of instantaneous v: each quad pair
    carries I_q + e i_gm(v) and never less than nothing."""
    v_d = np.asarray(_finite("gm DC sweep", v_d), float)
    i_gm = np.asarray(_finite("gm DC sweep", i_gm), float)
    if len(v_d) < 5 or np.any(np.diff(v_d) <= 0):
        raise ModelError("the gm DC sweep needs five or more rising points")
    odd = (np.interp(v_d, v_d, i_gm) - np.interp(-v_d, v_d, i_gm)) / 2

    def switched(v):
        if np.max(np.abs(v)) > v_d[-1] + 1e-12 or np.min(v) < v_d[0] - 1e-12:
            raise ModelError(f"a drive of {np.max(np.abs(v)):.3f} V leaves the DC sweep")
        i = efficiency * np.interp(v, v_d, odd)
        return (np.maximum(i_quad + i, 0) - np.maximum(i_quad - i, 0)) / 2
    return switched


def gain_drop_db(switched, a_small, a_large):
    """Gain at a_large below gain at a_small (dB, positive for compression)."""
    g_small = fundamental(switched, a_small) / a_small
    g_large = fundamental(switched, a_large) / a_large
    return db20(g_small) - db20(g_large)


# ---- I/Q --------------------------------------------------------------------------------------

def wrap_deg(a):
    w = (a + 180.0) % 360.0 - 180.0
    return 180.0 if w == -180.0 else w


def iq_relation(i_tone, q_tone):
    """rho = |Q| / |I| and delta = angle(I) - angle(Q) in degrees, from one run's IF tones."""
    if not abs(i_tone) > 0 or not abs(q_tone) > 0:
        raise ModelError("an IF channel carries no tone")
    return abs(q_tone) / abs(i_tone), wrap_deg(math.degrees(np.angle(i_tone) - np.angle(q_tone)))


def iq_imbalance(rho, delta_deg):
    """Gain mismatch (dB) and phase error from quadrature (deg, 180 for an inverted Q)."""
    return abs(20 * math.log10(rho)), abs(wrap_deg(delta_deg - 90.0))


def image_rejection_db(rho, phase_error_deg):
    """IRR = (1 + 2 rho cos phi + rho^2) / (1 - 2 rho cos phi + rho^2)."""
    c = 2 * rho * math.cos(math.radians(phase_error_deg))
    return 10 * math.log10(max(1 + c + rho ** 2, 1e-12) / max(1 - c + rho ** 2, 1e-12))


# ---- noise, an estimate -----------------------------------------------------------------------

def nf_dsb_estimate(temp_c, n_match, i_gm, gm_dc, h_emf, n_if, cg_emf):
    """DSB noise figure estimate (dB) from block figures, every density EMF-referred:

    F = 1 + (N_match + N_gm) / N_src + N_IF / (2 N_src |CG|^2),
    N_src = 4 k T R_s, N_gm = q I_gm / (Gm_dc^2 |H|^2) (collector shot noise, I_gm a side).

    The quads' switching noise, the HBTs' base resistance, the bleed PMOS pair's channel noise,
    the tail coil's loss and the noise folded from the LO's harmonics are left out, so the
    figure is low by those; the noise bench gives the transistor-level estimate."""
    n_src = 4 * K_B * (temp_c + 273.15) * R_SOURCE
    n_gm = Q_E * i_gm / (gm_dc ** 2 * abs(h_emf) ** 2)
    f = 1 + (n_match + n_gm) / n_src + n_if / (2 * n_src * abs(cg_emf) ** 2)
    return 10 * math.log10(f)


def output_noise(nf_db, temp_c, cg_emf):
    """Each channel's IF noise density (V^2/Hz) at a DSB noise figure: F 2 N_src |CG|^2, the
    source's noise from both sidebands."""
    return 10 ** (nf_db / 10) * 2 * 4 * K_B * (temp_c + 273.15) * R_SOURCE * abs(cg_emf) ** 2


# ---- the chirp --------------------------------------------------------------------------------

# 77-81 GHz in 40 us; the target near 30 m half-way between range bins of c / 2B (800.5 bins)
CHIRP = {"f_start": 77e9, "bandwidth": 4e9, "duration": 40e-6, "rate": 100e6,
         "range": 800.5 * C_LIGHT / (2 * 4e9), "echo_dbm": -90.0, "seed": 1}


def beat_frequency(range_m, bandwidth, duration):
    """f_b = 2 R B / (c T)."""
    return 2 * range_m * bandwidth / (C_LIGHT * duration)


def range_from_beat(f_beat, bandwidth, duration):
    """R = T c f_b / (2 B)."""
    return duration * C_LIGHT * f_beat / (2 * bandwidth)


def chirp_iq(c_i, c_q, offset, noise_v2hz, p=CHIRP):
    """I and Q samples of one up-chirp's echo from a point target.

    c_i(f), c_q(f): each channel's complex conversion gain from the port EMF at RF frequency f
    (its IF response at the beat included); offset: (I, Q) DC in volts; noise_v2hz: each
    channel's output noise density. The echo is the LO delayed by 2R/c, so it lies f_b below
    the LO; each channel gives Re(c s), s = V_s exp(j phase(t - tau) - j phase(t))."""
    n = int(round(p["duration"] * p["rate"]))
    t = np.arange(n) / p["rate"]
    tau = 2 * p["range"] / C_LIGHT
    slope = p["bandwidth"] / p["duration"]

    def phase(x):
        return 2 * np.pi * (p["f_start"] * x + slope * x ** 2 / 2)
    s = source_emf(p["echo_dbm"]) * np.exp(1j * (phase(t - tau) - phase(t)))
    f_rf = p["f_start"] + slope * t - slope * tau
    rng = np.random.default_rng(p["seed"])
    sigma = math.sqrt(noise_v2hz * p["rate"] / 2)
    i = np.real(c_i(f_rf) * s) + offset[0] + sigma * rng.standard_normal(n)
    q = np.real(c_q(f_rf) * s) + offset[1] + sigma * rng.standard_normal(n)
    return t, i, q


def beat_spectrum(i, q, rate):
    """Hann-windowed spectrum of I - jQ, DC removed: with Q lagging I by 90 deg for an RF above
    the LO, an echo below the LO lies at +f_b. Returns (frequencies, magnitudes), fftshifted."""
    i = np.asarray(i, float)
    q = np.asarray(q, float)
    if len(i) != len(q) or len(i) < 16 or not np.all(np.isfinite(i)) or not np.all(np.isfinite(q)):
        raise ModelError("I and Q must be equal, finite records")
    z = (i - i.mean()) - 1j * (q - q.mean())
    spec = np.abs(np.fft.fft(z * np.hanning(len(z))))
    f = np.fft.fftfreq(len(z), 1 / rate)
    return np.fft.fftshift(f), np.fft.fftshift(spec)


def peak_frequency(f, spec, guard_bins=3):
    """Signed frequency of the strongest line away from DC, by a parabola through the log
    magnitudes of its bin and the two beside it."""
    df = f[1] - f[0]
    k_dc = int(np.argmin(np.abs(f)))
    mask = np.abs(np.arange(len(f)) - k_dc) > guard_bins
    mask[0] = mask[-1] = False
    k = int(np.argmax(np.where(mask, spec, -np.inf)))
    a, b, c = np.log(spec[k - 1:k + 2] + 1e-300)
    shift = 0.5 * (a - c) / (a - 2 * b + c)
    return f[k] + shift * df


def chirp_range(c_i, c_q, offset, noise_v2hz, p=CHIRP):
    """The target's range from one chirp, and the spectrum it was read from."""
    _, i, q = chirp_iq(c_i, c_q, offset, noise_v2hz, p)
    f, spec = beat_spectrum(i, q, p["rate"])
    return range_from_beat(peak_frequency(f, spec), p["bandwidth"], p["duration"]), f, spec
