Kazmix: 76-81 GHz quadrature down-conversion mixer
==================================================

IHP SG13G2 hard macro. Figures in this datasheet come from the clean-clone CI run of commit
2f3bd86 (``make test``; ``build/signoff/kazmix/spec/`` and ``build/signoff/core/spec/``)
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
replica returns to the same nodes, so VBG follows them.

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

Crossed corners were run once outside CI on the stage 2 circuit, extracted core, nominal, in
scratch copies of the kick, bleed, cmloop and conversion decks (``doc/failures.md``, section
Crossed corners); they were not run again on the stage 4 circuit.
No block stops working with ss transistors and bcs passives at 1.9 V, -40 and 125 C, with ff
transistors and wcs passives at 2.1 V and 125 C, or with ff and bcs at 1.9 V and 125 C.
One figure falls short there: the conversion gain is 1.92 dB with ss transistors, bcs passives,
1.9 V and 125 C, because the input match detunes by 3.3 dB (``doc/failures.md``, 29). That
combination lies outside the corners above and is not covered by this datasheet.

4. Electrical characteristics
-----------------------------

Each row was checked at the five corners of section 3 unless its "where" column names one
corner, and the I/Q and offset rows at 20 mismatch samples of each corner. "Worst" is the worst
figure over the corners and samples, "where" the corner (and sample) that gave it. Rows
marked stretch are goals, not limits. Whole-circuit rows come from ngspice with the core
extracted from its layout (capacitance only) and the other blocks as schematics.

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
     - 8.1152
     - dB
     - tt
     - met, whole circuit, core extracted
   * - Conversion gain at 79 GHz, lower of I and Q, extracted core, every corner
     - at least 3
     - 4.1964
     - dB
     - slow_hot
     - met, whole circuit, core extracted
   * - Gain spread over RF at 76, 79 and 81 GHz, both channels
     - at most 2
     - 1.3488
     - dB
     - fast_cold
     - met, whole circuit, core extracted
   * - I/Q gain mismatch at 79 GHz, worst mismatch sample
     - at most 0.4
     - 0.32898
     - dB
     - tt sample 4
     - met, whole circuit, core extracted
   * - I/Q phase error from 90 degrees at 79 GHz, worst mismatch sample (an inverted Q reads 180)
     - at most 3
     - 7.6596
     - deg
     - tt sample 4
     - missed, whole circuit, core extracted
   * - Untrimmed IF DC offset of the I channel with the LO on, sigma over mismatch
     - at most 12
     - 4.7298
     - mV
     - slow_hot, sigma of 20 samples
     - met, whole circuit, core extracted
   * - Untrimmed IF DC offset of the Q channel with the LO on, sigma over mismatch
     - at most 12
     - 5.1746
     - mV
     - slow_hot, sigma of 20 samples
     - met, whole circuit, core extracted
   * - Gain drop at -22 dBm RF input against small signal, 79 GHz, worse channel
     - at most 1
     - 0.12428
     - dB
     - fast_cold
     - met, whole circuit, core extracted
   * - Input S11, highest from 76 to 81 GHz, 100 ohm differential: quiescent sweep and LO-on transients, extracted core
     - at most -7
     - -8.2381
     - dB
     - slow_hot
     - met, whole circuit, core extracted
   * - Supply power with the LO on, typical corner
     - at most 75
     - 71.987
     - mW
     - tt
     - met, whole circuit, core extracted
   * - Double-sideband noise figure at 79 GHz, estimated from .noise with a switching factor
     - at most 18
     - 12.531
     - dB
     - slow_hot
     - met (stretch), whole circuit, core extracted
   * - Highest DC base-collector voltage of any quad HBT, LO off and LO on (reverse bias is below 0)
     - at most 0
     - -0.069157
     - V
     - slow_cold
     - met, whole circuit, core extracted
   * - Highest collector-emitter voltage of any HBT, over a transient with the LO on
     - at most 1.5
     - 1.4457
     - V
     - slow_cold
     - met, whole circuit, core extracted
   * - Lowest transconductor collector-emitter voltage at DC, at 1.9 V and -40 C
     - at least 0.6
     - 0.68165
     - V
     - slow_cold temp=-40 vdd=1.9
     - met, whole circuit, core extracted
   * - Largest DC drop across an IF load resistor, LO off and LO on
     - at most 0.15
     - 0.1416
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
     - 0.74877
     - 
     - fast_hot
     - missed (stretch), whole circuit, core extracted
   * - Bleed PMOS source-drain voltage less the quad Vbe (about 0.2 V)
     - at least 0.1, at most 0.3
     - 0.20982
     - V
     - slow_hot
     - met (stretch), whole circuit, core extracted
   * - LO buffer output DC level below VDD (about 0.2 V)
     - at least 0.1, at most 0.3
     - 0.21102
     - V
     - slow_hot
     - met (stretch), whole circuit, core extracted
   * - Tail ringing 1.0 to 1.5 ns after a kick over the first 0.5 ns, LO and RF off; worse of differential and common-mode kicks
     - at most 0.1
     - 0.00082171
     - 
     - slow_cold
     - met, whole circuit, core extracted
   * - Lowest real part of the differential admittance of a bleed pair with its tail coil and no quad, 10 to 300 GHz
     - at least 0
     - 1.6996
     - mS
     - fast_cold
     - met, whole circuit, core extracted
   * - Phase margin of the IF common-mode loop
     - at least 45
     - 51.648
     - deg
     - slow_cold
     - met, whole circuit, core extracted
   * - Phase margin of the transconductor bias loop that drives VBG
     - at least 45
     - 
     - deg
     - 
     - not built (stage 5)
   * - Model conversion gain at 79 GHz against the transistors, same corner, absolute error
     - at most 0.5
     - 0.15095
     - dB
     - fast_hot
     - met, model
   * - Range error of a point target found by the model from a 4 GHz chirp, R = T c f_b / (2B)
     - at most 0.0375
     - 0.0076711
     - m
     - slow_cold
     - met, model
   * - Image rejection that the model derives from the I/Q gain and phase imbalance
     - no limit
     - 91.747
     - dB
     - tt
     - measured (stretch), model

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
     - 0.329 (sample 4)
     - 7.66 (sample 4)
     - CI run of 2f3bd86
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
     - 0.196 (sample 15)
     - 7.45 (sample 4)
     - CI run of 2f3bd86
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

5. Typical curves
-----------------

The curves are drawn by ``make plots`` (``kazmix/plots.py``) from the same CI run's folders.
Points are transistor-level figures with the core extracted; lines are the model's.

Conversion gain against RF frequency, at three corners (band bench points, model lines):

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
``signoff/kazmix.toml``) takes every parameter from block simulations at the same corner
(``benches/model/``) and runs the whole circuit's conversion deck beside them, which it
compares but never feeds into the gain chain.

6.1 Equations
~~~~~~~~~~~~~

The conversion gain of each channel from the RF port is the product of three block figures::

    CG(f) = H_match(f) * G_core(f, A_LO) * Z_IF(f_IF)

    H_match = Z21 / (Z11 (1 + Z22 Y_in) - Z12 Z21 Y_in)

``Z11 ... Z22`` are the input match's differential Z-parameters (``.ac`` of ``rf_match``),
and ``Y_in`` is the core's differential input admittance, read from the core run's base
currents at 76, 79 and 80.5 GHz. ``G_core`` is the core's IF current over its base voltage,
from the extracted core between its own ports with its tail coils, IF loads, loops and the
bench's IF load around it. It is simulated at three LO amplitudes and taken at the swing
``A_LO`` that the LO buffer delivers into the core's measured LO input. ``Z_IF`` is the IF
network's differential impedance (``if_load`` with ``cm_loop``, the wiring and 1 kohm ||
100 fF). Between the three RF tones the figures follow a parabola in frequency.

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
out the quads' switching noise, the HBTs' base resistance and the noise folded from the LO's
harmonics, so it reads lower than the noise bench's transistor-level estimate.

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

6.3 Agreement
~~~~~~~~~~~~~

The model bench printed the following at each corner, CI run of commit 2f3bd86. The gain error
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
     - 8.21
     - 8.12
     - 0.093
     - 6.6
     - 92
     - 0.014
     - 6.6
   * - slow_cold
     - 8.64
     - 8.62
     - 0.026
     - 7.7
     - 70
     - 0.017
     - 7.3
   * - slow_hot
     - 4.10
     - 4.20
     - 0.118
     - 7.6
     - 90
     - 0.006
     - 8.7
   * - fast_cold
     - 11.12
     - 10.98
     - 0.135
     - 5.6
     - 79
     - 0.032
     - 5.2
   * - fast_hot
     - 7.29
     - 7.14
     - 0.151
     - 5.6
     - 96
     - 0.005
     - 6.1

The model's gain agrees with the transistors within 0.15 dB at every corner, against a limit of
0.5 dB, and it reads high at 4 corners of five. The image rejection of 70-96 dB is that of
the circuit without mismatch, whose I/Q imbalance comes from the extracted layout alone. At the
worst mismatch samples of the iq bench (0.329 dB, 7.66 deg) the same formula gives 23.2 dB,
and at the I/Q rows' limits (0.4 dB, 3 deg) it gives 29.2 dB.

Two of the model's side figures read lower than their transistor-level counterparts, and gate
nothing. Its gain drop at -22 dBm, 0.004-0.029 dB, lies under the compression bench's
0.045-0.144 dB, because the quasi-static transfer leaves out the tails' and bases' dynamics. Its
noise figure estimate, 5.2-8.6 dB, lies under the noise bench's 8.3-12.4 dB for the noise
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
commit 2f3bd86:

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
     - 4.62 dB at slow_hot (at least 3; 11.47 dB at the best corner)
   * - planted layout fault (a Q-half wire on the wrong net)
     - caught by LVS

.. image:: plots/core_layout.png
   :width: 100%

The tails and via stacks are sized against the kit's 105 C current-density limits halved for
125 C. The kit gives no 125 C figure, so the halving assumes an activation energy of 0.9 eV;
the mismatch current in a tail coil's segment was not simulated.

8. Open items
-------------

Three rows stand in ``signoff/pending``:

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - row
     - best figure
     - reason
   * - I/Q phase error (at most 3 deg)
     - 7.66 deg, tt sample 4
     - Out of reach, by analysis and three recorded attempts (``runs/iq_attempts``, the lock's
       out_of_reach). The kit scales every junction capacitance of an npn13G2 with one area
       draw per instance, and the tail network turns the transconductor units' collector
       capacitance into phase at 1.85-2.3 deg per fF; a flatter tail would need about three
       times the quad current. Under the size-scaled HBT mismatch of section 4.1 it reads
       0.57 deg at worst (``runs/iq_kit_model``).
   * - phase margin of the VBG bias loop (at least 45 deg)
     - not built
     - The loop-gain bench comes with the next stage; it must include gm_return and both
       transconductors' emitter currents, which slow the loop 2.2-2.7 times
       (``doc/design_review.rst``, G7).
   * - bleed share (stretch, 0.4-0.6)
     - 0.73-0.75
     - The quad current is the IF drop over the IF load. A share of 0.6 needs a 78 ohm load,
       which left 1.65 dB of conversion gain at slow_hot, under its 3 dB limit.

Findings outside a row are kept in ``doc/design_review.rst``: the resistance of the
emitter-return rails is not extracted (G6, capacitance-only extraction), and the offset servo
needs a held state for the power-down mode of the next stages (G3).
