Kazmix: 76-81 GHz quadrature down-conversion mixer
==================================================

IHP SG13G2 hard macro. Figures in this datasheet come from the clean-clone CI run of commit
cccdd7b (``make test``; ``build/signoff/kazmix/spec/`` and ``build/signoff/core/spec/``)
unless a section names another run.

1. Description
--------------

Kazmix converts a 76-81 GHz radar echo to a complex IF for an automotive FMCW receiver. One
100 ohm differential RF input drives two Gilbert mixers, I and Q, from a quadrature LO 0.5 GHz
below the RF in the benches. Each mixer has a resistor-degenerated pseudo-differential npn13G2
transconductor of 16 units a side, an npn13G2 switching quad and resistive IF loads.

The mixer uses dynamic current bleeding. A cross-coupled sg13_lv PMOS pair sits at the tail
nodes of each quad, with a centre-tapped tail coil across them. The pair supplies most of the
transconductor current, so the quad carries 1.0 of 4 mA a side and the IF load can be 124 ohm
for a 0.126 V drop. Its negative conductance raises the Q of the tail tank, which tunes out the
tail capacitance at 79 GHz. An IF common-mode loop per channel drives the bleed gates so that
the IF drop holds at a reference set by IREF, whatever the mirror and resistor errors. The
loop's input offset sets that channel's quad current and with it the channel's gain, so its
small, fast amplifier is trimmed at DC by a slow offset servo of large devices. Each
transconductor's emitter resistors return to ground through a 10 ohm resistor of their own,
which degenerates the cell's DC current where the two sides' RF currents cancel; the bias
replica returns to the same nodes, so VBG follows them. VBG itself comes from a replica loop
in the bias block (section 4.3), and every sg13_lv MOS stays within the kit's 1.6 V limits at a
2.1 V supply (section 4.2).

The core (both transconductors, quads and bleed pairs) is drawn as mirror-image I and Q halves
and extracted; the input match, LO buffers, IF loads, loops and bias are schematics. Every coil
is a lumped model with a Q of 10 at 79 GHz.

The block diagram shows the signal path of both channels::

                 VDD ──┬──────────────── if_load (I) ── IFIP/IFIN ──► 1 kohm || 100 fF
                       │              │      │
     LOIP/LOIN ─► lo_buffer (I) ─ LO_I ─► quad (I) ◄─ tails TIP/TIN ─ bleed (I) + tail coil
                                      │      ▲                  ▲
     RFP/RFN ──► rf_match ── BP/BN ──┬──► gm (I)    cm_loop (I) ─┘ VGBI (holds the IF drop)
                                     └──► gm (Q)    cm_loop (Q) ─┐ VGBQ
                                             ▼                  ▼
     LOQP/LOQN ─► lo_buffer (Q) ─ LO_Q ─► quad (Q) ◄─ tails TQP/TQN ─ bleed (Q) + tail coil
                                             │
                 VDD ──────────────────── if_load (Q) ── IFQP/IFQN ──► 1 kohm || 100 fF
     IREF ─► bias ─► VBG (gm bases), VBL (LO tails), VLI (LO input DC), VREF (IF target)

2. Pins
-------

The macro's pins are those of ``cells/kazmix.sp``:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - type
     - description
   * - RFP, RFN
     - input
     - RF input, 100 ohm differential, AC-coupled inside; no DC current
   * - LOIP, LOIN
     - input
     - I-channel LO, 100 ohm differential, AC-coupled inside, 0 dBm per phase
   * - LOQP, LOQN
     - input
     - Q-channel LO, as LOIP and LOIN, leading the I LO by 90 deg
   * - IFIP, IFIN
     - output
     - I-channel IF, about VDD - 0.13 V DC, for 1 kohm differential and 100 fF a side
   * - IFQP, IFQN
     - output
     - Q-channel IF, as IFIP and IFIN
   * - IREF
     - input
     - reference current, 100 uA into the pin, which sits near 0.9 V
   * - VDD
     - supply
     - 1.9 to 2.1 V
   * - VSS
     - ground
     - one ground for every block

3. Operating conditions
-----------------------

Every figure of section 4 holds over the following conditions:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter
     - min
     - typ
     - max
   * - supply VDD (V)
     - 1.9
     - 2.0
     - 2.1
   * - junction temperature (C)
     - -40
     - 27
     - 125
   * - RF frequency (GHz)
     - 76
     - 79
     - 81
   * - LO power per phase, 100 ohm differential (dBm)
     -
     - 0
     -
   * - IREF (uA)
     -
     - 100
     -
   * - IF load, differential || per side
     -
     - 1 kohm || 100 fF
     -

IREF must flow whenever VDD is applied. Ramp VDD and IREF together, with VDD rising over
100 ns or longer. If VDD is up without IREF, or rises faster, the LO buffer and bias-replica
HBTs see more than 1.5 V from collector to emitter, and bias-block MOS devices see more than
1.6 V.

The five sign-off corners pair the kit's process corners with the supply and temperature
extremes:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - MOS
     - HBT, R, C
     - VDD (V)
     - T (C)
   * - tt
     - tt
     - typ
     - 2.0
     - 27
   * - slow_cold
     - ss
     - wcs
     - 1.9
     - -40
   * - slow_hot
     - ss
     - wcs
     - 1.9
     - 125
   * - fast_cold
     - ff
     - bcs
     - 2.1
     - -40
   * - fast_hot
     - ff
     - bcs
     - 2.1
     - 125

With the passives crossed against the transistors the conversion gain falls below 3 dB (ss
transistors and bcs passives at 125 C), and S11 rises above -7 dB (ss transistors and bcs
passives at 1.9 V, and ff transistors and wcs passives at 1.9 V and -40 C). These combinations
lie outside the corners above and are not covered by this datasheet.

4. Electrical characteristics
-----------------------------

Each row was checked at the five corners of section 3 unless its "where" column names one
corner, and the I/Q and offset rows at 20 mismatch samples of each corner. "Worst" is the worst
figure over the corners and samples, "where" the corner (and sample) that gave it. Rows
marked stretch are goals, not limits. Whole-circuit rows come from ngspice with the core
extracted from its layout (capacitance only) and the other blocks as schematics. Figures of
the CI run of cccdd7b; the last row is the project's own (section 4.2). The headroom rows are
read with the LO at 75.5 GHz (RF 76 GHz), the band's lowest LO, where the LO buffer swings
most; the band rows with the LO 0.5 GHz below each of 76, 79 and 81 GHz; the other LO-on rows
with the LO at 78.5 GHz (RF 79 GHz).

.. list-table::
   :header-rows: 1
   :widths: 40 13 10 7 16 14

   * - parameter
     - limit
     - worst
     - unit
     - where
     - status
   * - Whole circuit down-converts 79 GHz to 0.5 GHz: lower of I and Q conversion gain, typical corner
     - at least 3
     - 8.0931
     - dB
     - tt
     - met, whole circuit, core extracted
   * - Conversion gain at 79 GHz, lower of I and Q, extracted core, every corner
     - at least 3
     - 4.1722
     - dB
     - slow_hot
     - met, whole circuit, core extracted
   * - Gain spread over RF at 76, 79 and 81 GHz, both channels
     - at most 2
     - 1.3494
     - dB
     - fast_cold
     - met, whole circuit, core extracted
   * - I/Q gain mismatch at 79 GHz, worst mismatch sample
     - at most 0.4
     - 0.34803
     - dB
     - slow_cold sample 20
     - met, whole circuit, core extracted
   * - I/Q phase error from 90 degrees at 79 GHz, worst mismatch sample (an inverted Q reads 180)
     - at most 3
     - 4.9147
     - deg
     - fast_cold sample 10
     - missed, whole circuit, core extracted
   * - Untrimmed IF DC offset of the I channel with the LO on, sigma over mismatch
     - at most 12
     - 5.0956
     - mV
     - slow_hot, sigma of 20 samples
     - met, whole circuit, core extracted
   * - Untrimmed IF DC offset of the Q channel with the LO on, sigma over mismatch
     - at most 12
     - 5.4529
     - mV
     - slow_hot, sigma of 20 samples
     - met, whole circuit, core extracted
   * - Gain drop at -22 dBm RF input against small signal, 79 GHz, worse channel
     - at most 1
     - 0.12704
     - dB
     - fast_cold
     - met, whole circuit, core extracted
   * - Input S11, highest from 76 to 81 GHz, 100 ohm differential: quiescent sweep and LO-on transients, extracted core
     - at most -7
     - -8.2425
     - dB
     - slow_hot
     - met, whole circuit, core extracted
   * - Supply power with the LO on, typical corner
     - at most 75
     - 71.99
     - mW
     - tt
     - met, whole circuit, core extracted
   * - Double-sideband noise figure at 79 GHz, estimated from .noise with a switching factor
     - at most 18
     - 12.522
     - dB
     - slow_hot
     - met (stretch), whole circuit, core extracted
   * - Highest DC base-collector voltage of any quad HBT, LO off and LO on (reverse bias is below 0)
     - at most 0
     - -0.071216
     - V
     - slow_cold
     - met, whole circuit, core extracted
   * - Highest collector-emitter voltage of any HBT, over a transient with the LO on
     - at most 1.5
     - 1.4527
     - V
     - fast_cold
     - met, whole circuit, core extracted
   * - Lowest transconductor collector-emitter voltage at DC, at 1.9 V and -40 C
     - at least 0.6
     - 0.68201
     - V
     - slow_cold temp=-40 vdd=1.9
     - met, whole circuit, core extracted
   * - Largest DC drop across an IF load resistor, LO off and LO on
     - at most 0.15
     - 0.13945
     - V
     - slow_hot
     - met, whole circuit, core extracted
   * - Quality factor of every lumped coil at 79 GHz
     - at least 9.8, at most 10.2
     - 10
     - 
     - tt
     - met, coil model
   * - Share of the transconductor current that the bleed PMOS pair supplies (about half)
     - at least 0.4, at most 0.6
     - 0.75145
     - 
     - fast_hot
     - missed (stretch), whole circuit, core extracted
   * - Bleed PMOS source-drain voltage less the quad Vbe (about 0.2 V)
     - at least 0.1, at most 0.3
     - 0.20996
     - V
     - slow_hot
     - met (stretch), whole circuit, core extracted
   * - LO buffer output DC level below VDD (about 0.2 V)
     - at least 0.1, at most 0.3
     - 0.21116
     - V
     - slow_hot
     - met (stretch), whole circuit, core extracted
   * - Tail ringing 1.0 to 1.5 ns after a kick over the first 0.5 ns, LO and RF off; worse of differential and common-mode kicks
     - at most 0.1
     - 0.00082392
     - 
     - slow_cold
     - met, whole circuit, core extracted
   * - Lowest real part of the differential admittance of a bleed pair with its tail coil and no quad, 10 to 300 GHz
     - at least 0
     - 1.698
     - mS
     - fast_cold
     - met, whole circuit, core extracted
   * - Phase margin of the IF common-mode loop
     - at least 45
     - 51.645
     - deg
     - slow_cold
     - met, whole circuit, core extracted
   * - Phase margin of the transconductor bias loop that drives VBG
     - at least 45
     - 82.608
     - deg
     - fast_hot
     - met, whole circuit, core extracted
   * - Model conversion gain at 79 GHz against the transistors, same corner, absolute error
     - at most 0.5
     - 0.14949
     - dB
     - fast_hot
     - met, model
   * - Range error of a point target found by the model from a 4 GHz chirp, R = T c f_b / (2B)
     - at most 0.0375
     - 0.0031849
     - m
     - fast_cold
     - met, model
   * - Image rejection that the model derives from the I/Q gain and phase imbalance, the circuit without mismatch (least over the corners; at the worst iq sample below the table)
     - no limit
     - 71.058
     - dB
     - slow_cold
     - measured (stretch), model
   * - Highest \|Vgs\|, \|Vgd\| or \|Vds\| of any lv MOS, over the headroom bench's LO-on transient
     - at most 1.6
     - 1.5191
     - V
     - fast_cold
     - met, whole circuit, core extracted (project row)

The image-rejection row is the circuit without mismatch: its I/Q imbalance comes from the
extracted layout alone, and the bench cannot resolve it (71-81 dB over the corners). By the
model's formula (section 6.1) the worst iq sample of the same run, fast_cold sample 10 (0.03 dB,
4.91 deg), gives 27.3 dB, and the I/Q rows' limits (0.4 dB, 3 deg) give 29.2 dB.

4.1 I/Q matching
~~~~~~~~~~~~~~~~

The I/Q rows are signed off on the kit as installed, whose npn13G2 mismatch is one area factor
per instance (10 % sigma whatever its size), scaling every junction capacitance with it. The
kit's maintainers list that as an open issue and propose separate sigmas per parameter over
sqrt(Nx). ``runs/iq_kit_model`` records the iq bench of the same circuit at tt and fast_cold
with the HBTs drawn by those sigmas, beside the sign-off's samples. Only the first set of
figures below is signed off.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - worst of 20 samples
     - gain mismatch (dB)
     - phase error (deg)
     - source
   * - tt, kit as installed (sign-off)
     - 0.252 (sample 20)
     - 4.72 (sample 10)
     - CI run of cccdd7b
   * - tt, every device, HBTs size-scaled
     - 0.133 (sample 5)
     - 0.49 (sample 3)
     - runs/iq_kit_model
   * - tt, HBTs alone, size-scaled
     - 0.132 (sample 13)
     - 0.38 (sample 3)
     - runs/iq_kit_model
   * - tt, every device but the HBTs
     - 0.050 (sample 20)
     - 0.31 (sample 11)
     - runs/iq_kit_model
   * - fast_cold, kit as installed (sign-off)
     - 0.214 (sample 20)
     - 4.91 (sample 10)
     - CI run of cccdd7b
   * - fast_cold, every device, HBTs size-scaled
     - 0.113 (sample 5)
     - 0.57 (sample 18)
     - runs/iq_kit_model
   * - fast_cold, HBTs alone, size-scaled
     - 0.103 (sample 13)
     - 0.31 (sample 3)
     - runs/iq_kit_model
   * - fast_cold, every device but the HBTs
     - 0.046 (sample 15)
     - 0.38 (sample 18)
     - runs/iq_kit_model

The gain route that is the design's own, the IF common-mode loops' offset, is trimmed by the
loops' offset servo (``runs/attribution/stage4.md``); what remains on the kit as installed is
the transconductor units' area draw, which the size-scaled sigmas cut as well.

4.2 Device voltage limits
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's sg13_lv cards set VGS_MAX, VGD_MAX and VDS_MAX to 1.6 V, under a supply of up to
2.1 V. The headroom bench reads every lv device's gate and drain over its source through the
LO-on window (2.25-4.25 ns) at every corner, and row mos_soa (the project's own, in
``signoff/kazmix.toml``) takes the highest of \|Vgs\|, \|Vgd\| and \|Vds\|. The bleed pairs are read
by the extracted core's nets (tails and gate lines), which each pair's fingers share. Worst
figures, CI run of cccdd7b (extracted core):

.. list-table::
   :header-rows: 1
   :widths: 22 38 14 26

   * - device
     - role, and how it stays under 1.6 V
     - worst (V)
     - where
   * - XMC2 (bias)
     - the replica's half copy into the NMOS diode N: its drain sits a diode's Vgs above VSS
     - 1.52 (Vds)
     - fast_cold
   * - XMP1 (bias)
     - the PMOS copy into the VBL diode: the same
     - 1.52 (Vds)
     - fast_cold
   * - XMPO (bias)
     - VBG's 0.8 mA source: its drain at VBG, 0.8-1.0 V
     - 1.29 (Vds)
     - fast_hot
   * - XMB (bias)
     - the VLI follower, over the diode XMBD
     - 1.19 (Vds)
     - fast_cold
   * - bleed pairs (core)
     - Vsg of a conducting PMOS, source at VDD, drain at the tail
     - 1.15 (Vgs)
     - slow_hot
   * - XM4, XIA (cm_loop)
     - PMOS into VGB, the bleed gates, about 1 V below VDD
     - 1.13 (Vds)
     - slow_hot
   * - XMN2T (bias)
     - the VREF copy, under the hv cascode XMN2C (gate at VDD)
     - 0.84 (Vds)
     - fast_cold
   * - every other lv device
     - the highest of the rest: XMN1T (bias)
     - 1.11 (Vds)
     - fast_cold

Two devices were over the limit before this stage (``doc/failures.md``, 53-54): the VREF copy
XMN2T (1.65 V) now sits under a sg13_hv cascode XMN2C whose gate is at VDD, and the VLI follower
XMB (1.70 V) over a diode XMBD. XMN2C is the only hv device; its own limits are 3 V.

Limits not taken, and why:

- VDB_MAX and VSB_MAX (1.6 V): the hv cards carry 1.6 V there too, with drains at 3 V.
- VGB_MAX (1.6 V) is read and printed (``headroom.mos_vgb_max_v``, 2.00 V worst) but not
  judged while the macro runs. The devices over it are the IF common-mode loops' six source
  followers, whose gates sit at the IF level over a grounded bulk; they conduct in strong
  inversion, so their oxide sees Vgs and Vgd (0.70 and 0.15 V at most over the corners, same
  run), which mos_soa bounds. The power-down mode, in which a device may be off, is to judge it (``signoff/pending``).

4.3 Bias loop
~~~~~~~~~~~~~

VBG, the transconductors' base bias, is held by a replica loop in the bias block: one replica
unit, its collector current halved into an NMOS diode and sunk 6 times from VBG against a
0.8 mA PMOS source. The biasloop bench opens the loop between the bias block's output and VBG
(``kazmix_open``, no ideal element in the circuit), with every load of VBG in place (the
replica's 2 pF, the match's 4.1 pF and its bias resistors, both transconductors' 32 bases a
side, the wiring), the IF common-mode loops closed and the units' emitter current returning
through ``gm_return`` as in use, and reads the loop gain by double injection. CI run of cccdd7b,
LO off:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - loop gain at DC
     - crossover (MHz)
     - phase margin (deg)
   * - tt
     - 17.1
     - 123
     - 85.7
   * - slow_cold
     - 16.8
     - 109
     - 87.5
   * - slow_hot
     - 8.2
     - 93
     - 89.6
   * - fast_cold
     - 27.4
     - 159
     - 83.8
   * - fast_hot
     - 17.9
     - 135
     - 82.6

VBG's own capacitance sets the dominant pole; the mirrors' poles lie at GHz. The loop is about
as slow as its replica returning through the units' emitter nodes makes it, where a change of
VBG comes back at the replica's emitter (``doc/design_review.rst``, G7 and L1).

5. Typical curves
-----------------

The curves are drawn by ``make plots`` (``kazmix/plots.py``) from the same CI run's folders.
Points are transistor-level figures with the core extracted; lines are the model's.

Conversion gain against RF frequency, at three corners (band bench points, model lines; both
with the LO 0.5 GHz below the RF, as a chirp sees it):

.. image:: plots/gain_band.png

Conversion gain against available input power at tt (compression bench points at -40 and
-22 dBm, model line):

.. image:: plots/gain_pin.png

Input S11 against frequency at the five corners (s11 bench, quiescent ``.ac`` sweep; the
same data as Touchstone files in ``build/plots/``):

.. image:: plots/s11.png

I/Q gain mismatch and phase error over the 20 mismatch samples of each corner (iq bench):

.. image:: plots/iq_samples.png

Beat spectrum of the model's chirp at tt, the target's beat frequency dotted:

.. image:: plots/beat.png

6. Behavioural model
--------------------

The Python model (``kazmix/model.py``) gives the conversion gain against RF frequency,
compression, I/Q imbalance, IF offset and a noise estimate, and runs an FMCW chirp through
them. The model bench (``kazmix/model_bench.py``, bench ``model`` of
``signoff/kazmix.toml``) takes the parameters of the gain chain, compression and noise from
block simulations at the same corner (``benches/model/``). The I/Q relation is taken from the
whole circuit's conversion run instead, because the I/Q imbalance arises between the two LO
buffers, the quads and the layout of both halves, which no single block run holds. That run's
gain is compared with the model's but never fed into the gain chain.

6.1 Equations
~~~~~~~~~~~~~

The conversion gain of each channel from the RF port is the product of three block figures::

    CG(f) = H_match(f) * G_core(f, A_LO) * Z_IF(f_IF)

    H_match = Z21 / (Z11 (1 + Z22 Y_in) - Z12 Z21 Y_in)

``Z11 ... Z22`` are the input match's differential Z-parameters (``.ac`` of ``rf_match``),
and ``Y_in`` is the core's differential input admittance, read from the core run's base
currents. ``G_core`` is the core's IF current over its base voltage, from the extracted core
between its own ports with its tail coils, IF loads, loops and the bench's IF load around it.
Both are read at 76, 79 and 81 GHz as the band bench and a chirp see them: the LO 0.5 GHz
below the RF (75.5, 78.5 and 80.5 GHz), upper sideband only. At 79 GHz the core is simulated
at three LO amplitudes and taken at the swing ``A_LO`` that the LO buffer delivers into the
core's measured LO input. At 76 and 81 GHz it is simulated once, near the buffer's swing at
that LO frequency, and moved to that swing by the 79 GHz sweep's LO dependence. ``Z_IF`` is
the IF network's differential impedance (``if_load`` with ``cm_loop``, the wiring and 1 kohm
|| 100 fF). Between the three band points the figures follow a parabola in frequency.

Compression comes from the transconductors' DC transfer ``i_gm(v)`` with the tails held (a
``.dc`` sweep of the core) and the quad current ``I_q`` of the core run. Each quad pair carries
``I_q + e i_gm(v)``, never less than zero, where ``e = |G_core| / ((2/pi) Gm_dc)`` is the share
of the transconductor current that reaches the quads at 79 GHz. The gain drop is the ratio of
the fundamentals at the two drive levels.

The I/Q relation is ``rho = |Q| / |I|`` and ``delta = angle(I) - angle(Q)`` from the whole
circuit's conversion run (90 deg as designed). The image rejection follows from it::

    IRR = (1 + 2 rho cos phi + rho^2) / (1 - 2 rho cos phi + rho^2),   phi = delta - 90 deg

The noise figure is an estimate, double-sideband, referred to the port::

    F = 1 + (N_match + N_gm) / N_src + N_IF / (2 N_src |CG|^2)

with ``N_src = 4 k T 100 ohm``, the match's own noise from ``.noise``, the transconductors'
collector shot noise ``q I_gm / Gm_dc^2`` and the IF network's noise from ``.noise``. It leaves
out the quads' switching noise, the HBTs' base resistance, the bleed PMOS pair's channel noise,
the tail coil's loss and the noise folded from the LO's harmonics, so it reads lower than the
noise bench's transistor-level estimate.

6.2 Chirp
~~~~~~~~~

One up-chirp of 4 GHz (77 to 81 GHz in T = 40 us) meets a point target at 800.5 range bins of
c / 2B = 3.747 cm (29.998 m), half-way between FFT bins. The echo arrives f_b = 2 R B / (c T)
= 20.01 MHz below the LO. Each channel's sample is ``Re(c(f) s(t))``, where ``s`` is the echo
at -90 dBm and ``c(f)`` the channel's gain at the echo's instantaneous RF frequency, Q made
from I by the circuit's ``rho`` and ``delta``. The model's offsets and white noise at the
estimated noise figure (fixed seed) are added, and 4000 samples at 100 MHz are taken. The
receiver removes each channel's mean, forms I - jQ, applies a Hann window, finds the
strongest line away from DC and refines it by a parabola through the log magnitudes. The range
is R = T c f_b / (2B). With Q inverted, the line lies at -f_b and the range reads about -30 m.

Row ``chirp_range`` can therefore catch the sign of the I/Q relation (an inverted Q or a
swapped sideband) and the chain's group delay ``tau``, the slope of its phase across the chirp,
which moves the range by ``c tau / 2`` (0.25 ps for the 37.5 mm limit). It cannot catch a gain
slope or a gain level, because the line's position does not depend on them, nor a phase error
short of 90 deg, which only leaves an image line at -f_b. With the sideband right, the range
error is that group delay plus the peak interpolation's own error.

6.3 Agreement
~~~~~~~~~~~~~

The model bench printed the following at each corner, CI run of commit cccdd7b. The gain error
is the larger of the I and Q channels' errors against the whole circuit's conversion run; the
I/Q relation of that run gives the image rejection.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - corner
     - model I (dB)
     - circuit I (dB)
     - gain error (dB)
     - range error (mm)
     - IRR (dB)
     - drop at -22 dBm (dB)
     - NF est. (dB)
   * - tt
     - 8.19
     - 8.10
     - 0.090
     - 2.6
     - 80
     - 0.014
     - 6.6
   * - slow_cold
     - 8.63
     - 8.60
     - 0.026
     - 2.3
     - 71
     - 0.017
     - 7.3
   * - slow_hot
     - 4.08
     - 4.18
     - 0.121
     - 1.8
     - 80
     - 0.006
     - 8.8
   * - fast_cold
     - 11.10
     - 10.97
     - 0.134
     - 3.2
     - 79
     - 0.032
     - 5.2
   * - fast_hot
     - 7.27
     - 7.12
     - 0.149
     - 2.8
     - 81
     - 0.005
     - 6.1

The model's gain agrees with the transistors within 0.15 dB at every corner, against a limit of
0.5 dB, and it reads high at 4 corners of five. The image rejection of 71-81 dB is that of the
circuit without mismatch, whose I/Q imbalance comes from the extracted layout alone and lies
under the bench's resolution. At the iq bench's worst sample of the same run the same formula
gives 27.3 dB (fast_cold sample 10: 0.03 dB, 4.91 deg), and at the I/Q rows' limits (0.4 dB,
3 deg) 29.2 dB; ``make plots`` prints all three.

Across the band the model is compared with the band bench of the same run, both with the LO
0.5 GHz below the RF. The table gives the model's gain, the band bench's and their difference
(model less transistors, lower of I and Q), in dB, as ``make plots`` printed them:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - 76 GHz
     - 79 GHz
     - 81 GHz
   * - tt
     - 8.51 / 8.44 (+0.08)
     - 8.18 / 8.10 (+0.08)
     - 7.89 / 7.85 (+0.04)
   * - slow_cold
     - 9.00 / 8.94 (+0.06)
     - 8.62 / 8.60 (+0.02)
     - 8.21 / 8.19 (+0.01)
   * - slow_hot
     - 4.67 / 4.65 (+0.02)
     - 4.06 / 4.18 (-0.12)
     - 3.57 / 3.59 (-0.02)
   * - fast_cold
     - 11.95 / 11.81 (+0.15)
     - 11.10 / 10.97 (+0.13)
     - 10.58 / 10.46 (+0.12)
   * - fast_hot
     - 7.69 / 7.60 (+0.08)
     - 7.24 / 7.12 (+0.12)
     - 6.87 / 6.81 (+0.06)

The largest difference is +0.15 dB (fast_cold, 76 GHz), inside the 0.5 dB target at every band
point and corner. The model reads 0.1-0.15 dB high at the fast corners, as its 79 GHz gain does
against the conversion run. Before the LO moved with each band point (stage 5 and earlier), the
76 GHz point was a lower sideband read with the LO at 78.5 GHz, and it sat 1.25 dB under the
band bench at fast_cold (``doc/failures.md``, 59).

Two of the model's side figures read lower than their transistor-level counterparts, and gate
nothing. Its gain drop at -22 dBm, 0.005-0.032 dB, lies under the compression bench's
0.044-0.127 dB, because the quasi-static transfer leaves out the tails' and bases' dynamics. Its
noise figure estimate, 5.2-8.8 dB, lies under the noise bench's 8.3-12.5 dB for the noise
sources named in section 6.1.

7. Layout
---------

The core is drawn by ``layout/core.py`` (KLayout with the kit's PCells, ``make layout``) as
mirror-image I and Q halves about a vertical axis, so both channels see the same wires. Each
transconductor side is one double row of 16 units sharing a collector bus, the quad stands as a
column on the tail buses, and the bleed pair sits beside it. The coils stay lumped models
outside the core: the tails and their coil pins are ports at its edge. Each transconductor's
emitter resistors return on rails of their own (Metal1 with Metal2 and Metal3 bars, 2-4 mA a
rail), joined by a Metal2 strap to the pins ECI and ECQ; gm_return's resistors stay outside the
core until the top level is drawn. The substrate ties sit on the axis with their own VSS strap.

The core's sign-off (``signoff/core.toml``, kind analog) gave the following, CI run of
commit cccdd7b:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - item
     - result
   * - size
     - 179.8 x 56.8 um
   * - DRC (the kit's KLayout decks)
     - 0 errors
   * - LVS (Magic extraction, netgen)
     - match
   * - conversion gain of the extracted core between its own ports, 79 GHz, worst corner
     - 4.58 dB at slow_hot (at least 3; 11.43 dB at the best corner)
   * - planted layout fault (a Q-half wire on the wrong net)
     - caught by LVS

.. image:: plots/core_layout.png
   :width: 100%

The tails and via stacks are sized against the kit's 105 C current-density limits halved for
125 C. The kit gives no 125 C figure, so the halving assumes an activation energy of 0.9 eV;
the mismatch current in a tail coil's segment was not simulated.

8. Open items
-------------

These rows and parts stand in ``signoff/pending``:

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - row
     - best figure
     - reason
   * - I/Q phase error (at most 3 deg)
     - 4.91 deg, fast_cold sample 10
     - Out of reach, by analysis and three recorded attempts (``runs/iq_attempts``, the lock's
       out_of_reach). The kit scales every junction capacitance of an npn13G2 with one area
       draw per instance, and the tail network turns the transconductor units' collector
       capacitance into phase at 1.85-2.3 deg per fF; a flatter tail would need about three
       times the quad current. Under the size-scaled HBT mismatch of section 4.1 it reads
       0.57 deg at worst (``runs/iq_kit_model``, stage 4 circuit).
   * - bleed share (stretch, 0.4-0.6)
     - 0.74-0.75
     - The quad current is the IF drop over the IF load. A share of 0.6 needs a 78 ohm load,
       which left 1.65 dB of conversion gain at slow_hot, under its 3 dB limit.
   * - CPU time of CI (at most 11,000 CPU-s in sum)
     - 11,315 CPU-s, CI run of cccdd7b (12,035 in that of 2fffd8b)
     - The iq bench is 100 whole-circuit runs (4,816 CPU-s, 40 s a run alone and 48 s in CI),
       and the model bench (1,537) runs again at five corners for the crossed-Q fault (1,508).
       PSP evaluation is about 45 % of a whole-circuit run, the extracted bleed pairs' 44
       finger instances 25 %; no lever was found that keeps every row, corner, sample and the
       step's accuracy (``doc/failures.md``, 57 and 63).
   * - power-down mode
     - not built
     - Stage 7: pin PD, rows pd_current, pd_vce and wake_time, the lv limits (and Vgb) in
       power-down, and its fault (V1, V2, V5, V6).
   * - drawn blocks beyond the core
     - not built
     - The LO buffers, IF loads, loops and bias are schematics; the crossed corner that misses
       (section 3) has no row yet.

Findings outside a row are kept in ``doc/design_review.rst``: the resistance of the
emitter-return rails is not extracted (G6, capacitance-only extraction), and the offset servo
needs a held state for the power-down mode (G3).
