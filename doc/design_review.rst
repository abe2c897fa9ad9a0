Kazmix design review table
==========================

The project's review table. Rows R1-R13 are the findings of the first review of the plan
("Design review of the Kazmix plan", the project's design-review record); rows C1-C2 are the
cases of the second review of the plan; later rows carry the review they come from in
brackets (D, K and V: the review of the stage 3 landing, same record; S5 and S6: the fresh
reviews of stages 5 and 6). Each row: the failing case, its severity, the fix (or
the reason for none) and the test or run that covers it. "Run" names a bench of
``signoff/kazmix.toml``; its figures are schematic figures from ngspice unless said otherwise.
Where a figure is quoted, it names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - IF drop at slow_hot: 0.136 V x 1.10 (rppd) x 1.02 (125 C) x 1.10 (quad current as the
       difference of two unrelated mirrors) = 0.168 V against 0.15 V.
     - serious
     - An IF common-mode loop per channel (``cells/cm_loop.sp``) senses the IF common mode
       and drives the bleed gates (VGBI, VGBQ) so the drop holds at VREF = IREF x R (rppd
       matched to the IF loads, ``cells/bias.sp``).
     - rows ``if_drop``, ``quad_vbc`` (headroom bench, LO off and on), ``cm_loop_pm``
       (cmloop bench), at every corner
   * - R2
     - The tails must follow the higher LO base at 2 f_LO (148 V/ns) but the quad current
       discharges them at only 29 V/ns: the quads conduct in pulses.
     - serious
     - Centre-tapped tail coil (``models/coil.sp`` coil_ct, k = 0.6) with its tap to a MIM:
       differential resonance at 79 GHz with the tail capacitance, common-mode resonance
       near 2 f_LO. Switching and tail efficiency are read from the whole circuit's
       transient, not assumed.
     - rows ``function_tt``, ``conversion_gain`` (conversion bench)
   * - R3
     - Gain at slow_hot 2.9-4.1 dB before extraction (Gm -2.85 dB from Vt, rb, fT and the
       rsil TC).
     - serious
     - 16 units a side at 0.25 mA (more Gm per mA than fewer, denser units); rppd emitter
       resistors (+170 ppm/K, not rsil's +3100 ppm/K); the cm_loop holds the IF drop, so
       R_L keeps 0.13 V at every corner.
     - row ``conversion_gain`` at every corner
   * - R4
     - Transconductor Vce at the LO peak at fast_hot 1.53 V; LO pair 1.52 V at slow_cold;
       avalanche reverses the base current into VBG.
     - serious
     - LO swing <= 0.25 V a side, VLI = VDD - 0.5 V, LO drop about 0.2 V; VBG from a buffer
       that sources and sinks, decoupled by the match's MIM.
     - row ``hbt_vce`` (headroom bench, LO-on transient, every HBT's Vce, every corner)
   * - R5
     - One device a side gives I/Q gain sigma 0.6 dB, worst of 20 about 1.4 dB.
     - serious
     - 16 separate Nx = 1 units a side, each with its own emitter resistor; never m=.
     - row ``iq_gain_mismatch`` (iq bench, 20 samples x 5 corners)
   * - R6
     - LO tank capacitance mismatch with a high-Q load: 4.8 deg sigma.
     - serious
     - Low-Q LO load: rppd series resistor with each coil (``cells/lo_buffer.sp``);
       minimum-size quad and buffer devices.
     - row ``iq_phase_error`` (iq bench)
   * - R7
     - The kick bench can't fail with the quads loading the tails; in operation the quads
       are cut off part of each cycle.
     - serious
     - Row ``bleed_margin``: Re(Y) of the bleed pair with its coil and the transconductor
       collectors, no quad, 10-300 GHz, > 0; the kick also in common mode; the conversion
       spectrum is checked for lines off the 0.5 GHz grid (``kazmix.measure.if_tones``).
     - rows ``bleed_margin`` (bleed bench), ``bleed_kick`` (kick bench); the off-grid check
       voids any LO-on run that fails it; tests ``test_off_grid_line_is_found``
   * - R8
     - At -22 dBm the RF current approaches the quad current and the gain compresses.
     - minor
     - RF peak current <= 0.6 I_q kept in the sizing (b about 0.5, match step-up <= 1 dB).
     - row ``compression`` at every corner
   * - R9
     - An up-chirp echo lies below the LO while every bench has the RF above it: the sign of
       the IF decides the range's sign.
     - serious
     - Benches keep the RF above the LO; phase error = abs(wrap(angle I - angle Q - 90 deg)),
       so an inverted Q reads 180 deg; the model (not built yet) takes the sign measured from
       the circuit.
     - tests ``test_iq_inverted_q_reads_180``, ``test_iq_q_leading_reads_180``,
       ``test_iq_cli_offsets_and_inversion``; row ``chirp_range`` pending with the model
   * - R10
     - CPU: about 165 transients; with extraction over the 30-minute aim.
     - minor
     - Rows of one bench share its runs; the CI wall time is recorded in each closing note.
     - CI wall time (closing note)
   * - R11
     - A planted bleed fault turning off one PMOS is a marginal catch.
     - minor
     - Faults are chosen once the circuit exists, each confirmed to fail its row without
       weakening the design. Not built in this stage: listed in ``signoff/pending``.
     - signoff's faults check (pending)
   * - R12
     - S11 at the quiescent point misses the LO-on Miller change of the transconductor Cbc.
     - minor
     - The s11 figure is the worse of the .ac sweep and the reflection from an LO-on
       transient with tones at 76, 79 and 81 GHz.
     - row ``s11`` (s11 bench); test ``test_reflection_from_waves``
   * - R13
     - The bleed gates recover slowly after the LO starts, so a 1 ns settle leaves the
       window aperiodic.
     - minor
     - R_g (C_mim + C_gs) <= 0.2 ns (``cells/bleed.sp``); every LO-on bench reads two
       successive 2 ns windows and fails the run unless they agree.
     - tests ``test_periodicity``, ``test_if_tones_rejects_a_drifting_run``; every LO-on bench
   * - C1
     - (second review, case 1) LO-on figures read before the bias loops settle: each run
       starts from the LO-off point, and with a 1 ns settle the bleed gate bias was still
       17 mV (about 105 uA) from its final value; one 2 ns window can't show periodicity and
       holds no off-grid bin.
     - serious
     - Every LO-on transient runs 6 ns: 2 ns of settling, then two successive coherent 2 ns
       windows; figures come from the second, and the run is void unless the two agree
       (0.05 dB and 0.5 deg on each IF tone, 0.5 mV on each IF DC level, 2 mV on the bleed
       gate bias) and the IF holds no line off the 0.5 GHz grid within 40 dB of its tone
       (the 4 ns span has bins at 0.25 GHz). With a 1 ns settle 15 of 20 mismatch samples at
       tt and three corners of the conversion bench were void; with 2 ns none of the
       conversion corners is. The iq bench drives -30 dBm so that the slow thermal drift of
       each channel's IF offset under mismatch can't leak into the IF tone (doc/failures.md,
       3b). The loop itself stays slow (unity-gain frequency 0.25-0.58 GHz):
       a faster IF common-mode loop is stage 2 work.
     - tests ``test_periodicity``, ``test_if_tones_rejects_a_drifting_run``,
       ``test_off_grid_line_is_found``; every LO-on bench at every corner
   * - C2
     - (second review, case 2) A fallback I/Q gain trim would exist only in a bench: the macro
       has no trim pins, so a delivered part keeps its error.
     - serious
     - No bench trims. The row is held untrimmed, with 16 separate units a side (twice the
       plan's 8); if it still misses, the next step is more units or trim pins with a user
       calibration procedure and one code a sample across all corners, not a bench search.
     - row ``iq_gain_mismatch`` (iq bench, 20 samples x 5 corners, untrimmed)
   * - A1
     - (review of the first cut's departures) With the 1 ns settle the IF common-mode loop
       overshoots inside the first window; under mismatch the moving IF offset leaks into the
       0.5 GHz bin (0.28-0.33 dB, 1.5-2 deg between windows); the void runs are the loop's
       0.33 ns settling tail, not self-heating (rth cth = 4.9 ns, but the nominal runs agree
       within 0.003 dB).
     - serious
     - Settle 2 ns before the windows (row C1). A 17 ns run of one mismatch sample at tt
       showed the gains flat within 0.015 dB from the window at 2 ns on.
     - as C1
   * - A2
     - (review of the first cut's departures) The I/Q phase error at tt reads up to 3.18 deg
       over 20 samples (limit 3), gain mismatch up to 0.41 dB (limit 0.4): the phase spread
       comes mostly from the transconductor units (-0.12 deg for +10 % on one unit, about
       0.96 deg sigma between I and Q) and tail capacitance (-0.67 deg for 1.5 fF), not from
       the LO path (about 0.3 deg sigma: the detuned LO load of R6 works).
     - serious
     - Open: listed in ``signoff/pending`` with its figure. Next: confirm by switching the
       mismatch off per block (mm_ok=0), then more units at the same current or a lower base
       resistance per unit.
     - rows ``iq_phase_error``, ``iq_gain_mismatch`` (iq bench)
   * - A3
     - (review of the first cut's departures) The LO swing at the quad bases falls to 0.15 V a
       side at slow_hot (0.20 V at tt): both quad devices conduct 30 % of the cycle.
     - minor
     - Open: part of the slow_hot gain shortfall (row conversion_gain), stage 2.
     - rows ``conversion_gain``, ``gain_spread`` at slow_hot
   * - W1
     - (review of the first cut, the drawn core and the model) With the cm_loop's sense and
       reference inputs swapped, the loop gain is negative at low frequency and
       ``kazmix.measure`` stopped with an error, which signoff counts as a crash, not a catch.
     - serious
     - ``phase_margin`` reads a regenerative loop as its negative-feedback margin less
       180 deg, never above 0 deg, and a loop latched to a rail as -180 deg. The planted fault
       ``tests/faults/cm_sense_swapped.patch`` aims at ``spec:cm_loop_pm``.
     - tests of ``phase_margin`` with both signs in ``tests/test_measure.py``; the fault entry
       in ``signoff/kazmix.toml`` (faults check)
   * - W2
     - The Q-inversion fault is wired at the top level, which no block simulation holds, so a
       model built from block figures alone reads the same chirp with and without it.
     - serious
     - The model bench (``kazmix/model_bench.py``) runs the whole circuit's conversion deck
       itself and takes Q's gain and phase against I from that run into the chirp; the
       receiver reads I - jQ with the design's sign, so an inverted Q puts the echo at the
       image.
     - row ``chirp_range`` (model bench); fault ``q_lo_crossed`` aimed at it; test
       ``test_inverted_q_reaches_the_chirp_through_the_conversion_run``
   * - W3
     - Once the core is drawn, gm, quad and bleed are no longer cells of the sign-off, so a
       model bench that lists them can't simulate them.
     - serious
     - The model's blocks are rf_match, the extracted core between its own ports with its tail
       coils and IF network (as ``signoff/core.toml``'s bench holds it) at three LO
       amplitudes, lo_buffer, if_load with cm_loop, and bias (``benches/model/``).
     - row ``model_agreement`` at every corner (model bench)
   * - W4
     - The worst HBT Vce is the LO pair at the cold corners, and it rises one for one with
       the LO swing.
     - serious
     - VLI moved from VDD - 0.5 V to VDD - 0.45 V (``cells/bias.sp``): the LO pair's peak Vce
       fell from 1.47 to 1.42 V at slow_cold on the schematic (headroom bench, ``signoff
       sim``). The LO load MIM was then cut to 24 fF on the extracted core, which raises the
       swing: the headroom bench at both cold corners covers it.
     - row ``hbt_vce`` at every corner
   * - W5
     - CPU: 15,100 CPU-seconds of simulation in stage 1, over 20,000 with extraction, model and
       faults, which a 2-core machine can't finish in CI's 120 minutes.
     - serious
     - One coherent 2 ns window judged settled by a drift fit inside it (LO-on benches other
       than conversion), a faster IF common-mode loop, the cm_loop fault aimed at the .ac
       cmloop bench, the layout fault at LVS; KLU with a 1 Gohm node shunt for the
       whole-circuit benches (doc/failures.md 38-40). The sum is given in each closing note.
     - the CPU sum of the CI run (closing note)
   * - S1
     - (stage 1 miss) Conversion gain -0.05 dB at slow_hot on the schematic: the tail tank
       tuned below the band, the IF load held at 72 ohm by a quad current of 1.8 mA, Gm
       falling with temperature (doc/failures.md, "Where the gain went").
     - serious
     - Tail coil retuned (54 pH differential on the extracted core; match coils 14 pH), IF load 124 ohm with the
       quad at 1.0 mA and the bleed pair at 3 mA, VLI raised, LO load MIM cut.
     - rows ``conversion_gain``, ``function_tt`` (conversion bench, extracted core)
   * - S2
     - (stage 1 miss) Gain spread 2.07 dB at slow_hot: the response peaked below 76 GHz.
     - serious
     - The same retune.
     - row ``gain_spread`` (band bench)
   * - S3
     - (stage 1 miss) I/Q gain mismatch 0.79 dB at slow_hot, untrimmed.
     - serious
     - Attributed by switching mismatch on one block at a time (``runs/attribution``): the
       quads dominate at slow_hot in stage 1; in stage 2 the transconductor units carry the
       worst sample through their DC current (``runs/attribution/stage2.md``). Open after
       three recorded attempts; see ``signoff/pending`` for them and the best figure.
     - row ``iq_gain_mismatch`` (iq bench, 20 samples x 5 corners)
   * - S4
     - (stage 1 miss) I/Q phase error 3.92 deg at fast_hot. The tails' phase moves 1 deg per
       fF of tail capacitance in stage 1 and 2.3 deg per fF after the gain fix (the bleed pair's
       negative conductance and the smaller quad current raise the tail tank's Q), and the
       transconductor units' collector capacitance varies with their area draw.
     - serious
     - Open: a fix trades conversion gain for phase (a 26 fF cross-coupling MIM in place of
       38 fF: 1.6 deg per fF, 1.1 dB less gain at fast_hot). In stage 2 the units' collector
       capacitance carries the worst samples (``runs/attribution/stage2.md``). See
       ``signoff/pending`` for the three attempts and the best figure.
     - row ``iq_phase_error`` (iq bench)
   * - A4
     - (fresh review of the stage 2 departures, D1) The bleed share is 0.70-0.76 where the plan
       and the specification say about half; R8's rule (RF peak at most 0.6 of the quad current)
       no longer holds, about 1.2 at fast_cold; the lower quad current raises the tails' phase
       slope with capacitance, 0.42 to 0.73 deg per fF from the quads alone.
     - serious
     - Kept for the slow_hot gain: the compression row (0.11 dB at fast_cold in that review's
       run) stands in for R8's rule; the stretch row is listed in ``signoff/pending``; the phase
       cost is the open row iq_phase_error.
     - rows ``compression``, ``bleed_share`` (stretch), ``iq_phase_error``
   * - A5
     - (D2) The 400 pH coil across the pins joined RFP and RFN at DC (20 ohm); the match is
       set by the transistors' input and the coils' loss more than by its 1.4 kohm termination.
     - minor
     - A 1.35 pF MIM in series with the pin coil keeps the pins apart at DC. The light
       termination is recorded as a departure (doc/failures.md, 21).
     - row ``s11``
   * - A6
     - (D3) The tail's common mode peaks at 131 GHz, not at 2 f_LO, and the tuning carries no
       gain; several comments gave stale inductances; the coil bench checked an old match
       coil and not the pin coil.
     - minor
     - Comments corrected (models/coil.sp, cells/kazmix.sp); the coil bench checks the 14 pH
       and 400 pH coils.
     - row ``coil_q``; ``bleed_kick`` (common-mode kick)
   * - A7
     - (D1-D3 review, benches) With one window from 1.75 ns the bleed gate bias still moved
       2.0-2.2 mV at fast_hot, so the short LO-on benches gave no figure there; the s11
       bench's three RF tones beat on that node at up to 5 GHz, which the settledness fit read
       as drift at fast_cold.
     - serious
     - The window starts at 2.25 ns; the s11 bench's fit takes the grid's harmonics to 5 GHz as
       static.
     - tests ``test_settled_bias_*``; every LO-on bench at fast_hot and fast_cold
   * - M1
     - (stage 3, the model) A model whose gain chain takes a constant that is not a block
       figure (an assumed LO swing, tail efficiency or load) agrees with the transistors by
       construction, so the agreement row proves nothing.
     - serious
     - Every factor of CG = H_match G_core Z_IF is simulated at the corner: the match's
       Z-parameters loaded by the core's measured input admittance, the core's IF current over
       its base voltage interpolated at the LO buffer's own swing into the core's measured LO
       input, and the IF network's impedance. The whole circuit's conversion deck runs in the
       same bench and is compared, never fed back.
     - row ``model_agreement`` (model bench, every corner); tests
       ``test_match_transfer_of_a_divider``, ``test_conversion_gain_hand_case``
   * - F1
     - (stage 3, planted fault) The Q quad's LO inputs crossed at the core's instance: Q comes
       out inverted.
     - serious
     - ``tests/faults/q_lo_crossed.patch`` aims at ``spec:chirp_range``: the inverted Q
       reaches the model's chirp through the I/Q relation of the whole-circuit run, and the
       target is found at the image, about -30 m.
     - the faults check of ``signoff/kazmix.toml``; test
       ``test_chirp_with_q_inverted_finds_the_image``
   * - K1
     - (stage 3 review) The I/Q gain mismatch was attributed to HBT groups only; with every HBT's
       mismatch negligible, the MOS, resistor and MIM draws alone read 0.14-0.46 dB at tt, so a
       route of the main figure that is the design's own was never measured.
     - serious
     - Attributed at the nine sign-off samples over 0.4 dB (``runs/attribution/stage4.md``): the
       IF common-mode loops carry all of that route (0.08-0.44 dB), through their input offset
       (12.6 mV sigma I-Q), which sets the quad current. The loop keeps a small fast amplifier
       and gains a slow offset servo of large devices (1.7 mV sigma); each transconductor's
       emitter resistors return through a 10 ohm resistor of their own (``cells/gm_return.sp``),
       which takes two thirds of the cells' DC current route, the bias replica returned to the
       same nodes.
     - row ``iq_gain_mismatch`` (iq bench, 20 samples, every corner); ``runs/attribution``
   * - K2
     - (stage 3 review) The phase error, 8.85 deg at fast_cold sample 4, comes from the kit's
       area-scaled junction capacitance of the transconductor units on a high-Q tail (1.85-2.3
       deg per fF), not from the design's own route.
     - serious
     - Out of reach by analysis and three recorded attempts (the lock's ``out_of_reach``): a
       flatter tail needs about three times the quad current, which the 0.15 V IF drop turns
       into a third of the IF load and several dB less gain. Printed as unmet; under the kit
       maintainers' size-scaled HBT sigmas it reads a fraction of that (``runs/iq_kit_model``).
     - row ``iq_phase_error`` (printed, unmet); ``runs/iq_attempts``, ``runs/iq_kit_model``
   * - G1
     - (stage 4 review) The first offset servo pulled only node A, from a PMOS biased at 11 uA,
       so it ran out at -7 to -15 mV of amplifier offset (1.8-2.6 sigma) at the five corners.
     - serious
     - The servo steers into VGB and the mirror's diode D1, where 10 uA moves the amplifier's
       balance 7.7 mV, from two 6u/0.5u PMOS, and its devices have L = 4u: with a source in
       series with XM2 swept over +-30 mV (LO off), the IF common mode stays within -10 to
       +7 mV, -3.8 to +5.1 mV over +-20 mV.
     - review sweep (``runs/attribution/stage4.md`` section 4); row ``iq_gain_mismatch``
   * - G2
     - (stage 4 review) The servo is no integrator: with L = 2u its gain was about 20 at 125 C,
       and the comments said it holds the IF common mode to VREF.
     - minor
     - L = 4u doubles it; the IF common mode moves 0.13-0.2 mV per mV of amplifier offset in
       place of 1.4, and sits -0.2 to +1.9 mV from VREF with none. The comments say so.
     - the same sweep; row ``if_drop``
   * - G3
     - (stage 4 review, for stage 7) Started at either rail, the servo recovers in 300-500 ns,
       with no latch; the power-down mode's 50 ns wake-up cannot wait for it, and with its
       integrator at 0 V a 2.1 V supply puts 2.1 V across XIA.
     - serious for stage 7
     - Not built yet: in power-down the integrator node ZS must hold its value (or be parked
       at ZD), and the wake-up bench must start it from there.
     - stage 7's wake bench and ``mos_soa`` (not built)
   * - G4
     - (stage 4 review) The amplifier's tail XMT had 0.28 V across it against a 0.39 V
       saturation voltage at slow_hot, behind a 0.82 level divider.
     - minor
     - The divider is gone (80 ohm averaging resistors): XMT has 0.39 V at slow_hot and XM2
       0.39 V at slow_cold, each at its saturation voltage or more.
     - operating points of the cmloop decks at every corner; row ``cm_loop_pm``
   * - G5
     - (stage 4 review) The emitter-return rails, 0.75 um of Metal1, carry 2 mA a row (4 mA
       where two rows meet), 5 times the layout's own density limit, through two Via1 cuts at
       each join.
     - serious
     - Metal2 and Metal3 bars 2.35 um wide over every rail, Via1 and Via2 cuts along its whole
       length, and a 2.6 um Metal2 strap.
     - DRC and LVS of ``signoff/core.toml``
   * - G6
     - (stage 4 review) The resistance of the rails between the units' emitter resistors and
       the ECI/ECQ pins is not extracted (capacitance only), and the replica, returned at the
       pins, does not see it: 0.75 ohm of it cut the cells' current by 10 %.
     - serious
     - The rail bars cut that resistance several fold; no run with the rails' resistance was
       made. The covering run is an extraction of the core with resistance on ECI and ECQ, or
       a sense tap inside the core for the replica's return.
     - open (datasheet section 8)
   * - G7
     - (stage 4 review) With the replica returned through the cells' nodes, about 0.65 of a VBG
       change comes back at its emitter: the VBG loop is 2.2-2.7 times slower (170 ohm at DC,
       -3 dB at 140-200 MHz) than the stage 5 estimate assumes.
     - minor
     - The bias block's comment says so; the loop bench includes gm_return and both
       transconductors' emitter currents. Measured (CI run of 23cd1c4): crossover 93-159 MHz
       (slower than the plan's 0.4-0.55 GHz, as this row said), phase margin 82.6-89.6 deg.
     - row ``bias_loop_pm`` (biasloop bench, every corner)
   * - D1
     - (stage 3 review) The model reads its 76 and 80.5 GHz points with the LO fixed at 78.5 GHz,
       while the band bench and a chirp move the LO with the RF: at fast_cold its band curve sits
       1.25 dB under the band bench at 76 GHz and 0.9 dB over it at 81 GHz.
     - serious
     - Each band point (76, 79, 81 GHz) has its own core run with the LO 0.5 GHz below it; the
       LO amplitude sweep stays at 78.5 GHz, and the edges are moved to the LO buffer's swing at
       their own LO (``doc/failures.md``, 59). ``make plots`` prints the model's difference from
       the band bench at every corner; datasheet section 6.3 gives it from the CI run.
     - closed: the model bench at every corner; ``make plots`` (in ``.ci/run``); the band plot
   * - D2
     - (stage 3 review) The fixed-LO 76 GHz point is a lower sideband read with upper-sideband
       phase, so the chirp's range error moves with the base node's absolute phase.
     - serious
     - Upper sideband only: ``core_figures`` refuses an RF below its LO. Datasheet section 6.2
       says what ``chirp_range`` can catch (the sign of the I/Q relation, the group delay) and
       what it cannot (gain slope and level, a phase error short of 90 deg).
     - closed: row ``chirp_range``; ``test_core_reads_the_upper_sideband``,
       ``test_chirp_sideband_sets_the_sign_of_the_range``, ``test_chirp_reads_the_group_delay``
   * - D3
     - (stage 3 review) The datasheet's image-rejection row gives the circuit without mismatch
       (98 dB) where the worst mismatch sample gives 21.5 dB.
     - serious
     - The row gives its least figure and says it is the circuit without mismatch; beside it the
       image rejection at the worst iq sample of the same run and at the I/Q rows' limits, by
       the model's formula (``kazmix.plots.image_rejection``, printed by ``make plots``).
     - closed: datasheet sections 4 and 6.3; ``tests/test_plots.py``
   * - D4
     - (stage 3 review) No known-answer test covers the model bench's block readers or the
       noise estimate: a factor-2 slip there passes every test.
     - serious
     - Known-answer tests of ``core_figures`` (per-side factors, ``i_gm = ivss / 4``, the
       sideband), ``side_load``, ``nf_dsb_estimate`` and ``output_noise``, the band
       interpolation between points, and the core deck's own reading lines run by ngspice on a
       known linear circuit; each tested against a planted factor of 2 or swapped sideband.
     - closed: ``tests/test_model.py``, ``tests/test_model_decks.py``
   * - D5
     - (stage 3 review) The datasheet says every model parameter comes from block runs (the I/Q
       relation comes from the whole circuit); its noise estimate leaves out the bleed pair and
       the tail coil's loss without saying so; README's bleed share is not the measured one.
     - minor
     - Datasheet section 6 says the I/Q relation comes from the whole-circuit run and why, and
       section 6.1 and ``nf_dsb_estimate`` name the bleed pair's noise and the tail coil's loss
       among what the estimate leaves out. README gives the measured share (stage 5). The model
       bench prints its gated figures before any plot curve, and a curve it cannot compute is
       named in ``model.json`` and fails ``make plots``.
     - closed: datasheet section 6; ``test_curve_not_drawn_names_reason``
   * - V1
     - (stage 3 review, for stage 7) In power-down the quads follow their bases, the bleed PMOS
       leak lifts the tails, and a transconductor unit would see 1.8-2.05 V.
     - serious for stage 7
     - Stage 7: a designed keep-alive current or a header on the LO loads' supply. Not built yet.
     - open (stage 7): rows ``pd_vce``, ``pd_current``
   * - V2
     - (stage 3 review, for stage 7) A power-down figure decided by the solver's 1 Gohm shunts.
     - serious for stage 7
     - Stage 7: a designed path of at least 1 uA on every node that sets an HBT terminal; the
       operating point solved twice. Not built yet.
     - open (stage 7): row ``pd_vce``
   * - V3
     - (stage 3 review) CPU: LO-on wake-up transients and the moving LO would take CI past
       11,000 CPU-s.
     - serious
     - Wake-up from an LO-off transient, pd_vce from the operating point and 2 ns runs, the
       amplitude sweep at 78.5 GHz only, a drawn block timed before it enters.
     - the CPU sum in each closing note
   * - V4
     - (stage 3 review) The kit's sg13_lv cards set VGS_MAX, VGD_MAX and VDS_MAX to 1.6 V;
       running at 2.1 V, XMN2T (the VREF copy) had Vds 1.65 V and XMB (the VLI follower) 1.70 V
       at fast_cold with the LO on (``doc/failures.md``, 53-54).
     - serious
     - Running: a sg13_hv cascode XMN2C (gate at VDD) over XMN2T, and a diode XMBD under XMB
       (``cells/bias.sp``). The highest lv voltage is now 1.52 V (XMC2 and XMP1 Vds, fast_cold,
       CI run of 23cd1c4). Power-down (switches, off copies) comes with stage 7.
     - row ``mos_soa`` (headroom bench, LO-on transient, every lv device, every corner);
       power-down: open (stage 7)
   * - V5
     - (stage 3 review, for stage 7) The planned power-down fault (VBG's pull-down left out) is
       caught by no static figure.
     - minor
     - Stage 7: the fault leaves out XMPO's power-down switch. Not built yet.
     - open (stage 7): the fault, aimed at ``pd_current``
   * - V6
     - (stage 3 review, for stage 7) The plan applies the Vce rule in power-down but says
       nothing of quad Vbc, forward by millivolts at zero current.
     - minor
     - Stage 7: the datasheet says which rules apply in power-down and why. Not built yet.
     - open (stage 7): datasheet
   * - L1
     - (stage 5) The VBG replica loop (replica unit, PMOS and NMOS mirrors sinking 3 x Ic from
       VBG against the 0.8 mA source) is a feedback amplifier whose stability had no row.
     - serious
     - ``bias_loop_pm``: an .ac loop gain by double injection at a break between the bias
       block's output and VBG (``kazmix_open``, no ideal element), with every load of VBG in
       place. Dominant pole at VBG (2 pF, the match's 4.1 pF, the bases), mirror poles at GHz:
       loop gain 8-27, crossover 93-159 MHz, 82.6-89.6 deg (CI run of 23cd1c4). Fault
       ``vbg_cap_on_mirror`` (VBG's 2 pF on the sink mirror's gate line) reads 34.2-43.7 deg
       in that run's fault reruns.
     - row ``bias_loop_pm`` (biasloop bench, every corner); the fault; tests of
       ``kazmix.measure.biasloop``
   * - S5-1
     - (stage 5 review) The lv cards set VGB_MAX to 1.6 V too, and the kit's own check flags
       the cm_loop's six followers (XMSP, XMSN, XMR of each channel): gate at the IF level over
       a grounded bulk, Vgb 1.99 V at fast_cold and fast_hot, 1.77 V at slow_cold (operating
       points); row ``mos_soa`` did not read it.
     - serious
     - Read and printed, not judged while running (``headroom.mos_vgb_max_v``, with the reason
       beside row ``mos_soa`` in ``signoff/kazmix.toml``): the followers conduct in strong
       inversion, so their oxide sees Vgs and Vgd (0.70 and 0.15 V at most). sg13_hv followers would
       lower the loop amplifier's inputs by their higher threshold, where its tail has 0.39 V at
       1.9 V and 125 C. The power-down mode, where a device may be off, is to judge it.
     - figure ``mos_vgb_max_v`` (headroom bench); power-down: open (stage 7,
       ``signoff/pending``)
   * - S5-2
     - (stage 5 review) The fault deck at tt lost its operating point under KLU, though its DC
       circuit is the healthy one (only a MIM moved): a void run, not a catch.
     - minor
     - The bias cell starts VBG, N and C near their levels (.nodeset inside the subcircuit):
       the fault then reads 37.1 deg at tt (``doc/failures.md``, 55).
     - the fault ``vbg_cap_on_mirror`` at every corner
   * - S5-3
     - (stage 5 review) The loop readers' tests used files in the readers' own convention, so a
       slip in a deck (a 2 A current injection read 60 deg in place of 86) passed them.
     - minor
     - ``tests/test_loop_decks.py`` runs each loop deck's own injection and control lines on
       circuits of known loop gain (``tests/cases/loop_*.sp``); a doubled injection fails it.
     - ``tests/test_loop_decks.py``
   * - S6-1
     - (stage 6 review) The headroom bench reads every HBT's Vce with the LO at 78.5 GHz, where
       the LO buffer swings 5-6 % less than at 75.5 GHz, the band's lowest LO; the LO pair's
       Vce rises with the swing.
     - minor
     - The headroom bench runs at 75.5 GHz: 1.453 V worst against 1.441 V at 78.5 GHz, limit
       1.5 V (``doc/failures.md``, 62).
     - row ``hbt_vce`` at every corner
   * - S6-2
     - (stage 6 review) The edge points' move to the LO swing (a ratio of the centre sweep's
       values) and the solver fallback lie in the bench's main routine, which no test reaches.
     - minor
     - ``kazmix.model.moved_to_swing``, tested on a known LO law against the inverted ratio;
       ``run_deck``'s fallback tested with a stand-in ngspice that fails once, and twice.
     - ``test_edge_moved_to_the_swing``, ``test_solver_fallback_taken_counted_and_logged``
   * - S6-3
     - (stage 6 review) A sparse-solver fallback leaves one stderr line and overwrites the KLU
       run's log, so its cost cannot be counted.
     - minor
     - The first run's log is kept (``NAME_first.log``) and the bench prints
       ``model.solver_fallbacks``.
     - the model bench at every corner
   * - S6-4
     - (stage 6 review) A block run that writes nothing and logs no error would leave the
       previous run's output to be read (seven LO buffer runs share ``m_lobuf.txt``).
     - minor
     - Every file a deck writes with ``wrdata`` is removed before the run.
     - ``test_stale_output_removed_before_a_run``
   * - S6-5
     - (stage 6 review) A negative LO input conductance was silently taken as none.
     - minor
     - The bench fails on it, naming the LO frequency.
     - the model bench at every corner
   * - S6-6
     - (stage 6 review) The sideband test repeats the inverted-Q case; a conjugated gain (a
       swapped sideband in the gain itself) flips the group delay's sign, which no test caught.
     - minor
     - A 100 ps delay in the gain reads +15 mm, its conjugate -15 mm.
     - ``test_chirp_reads_the_group_delay``
   * - S6-7
     - (stage 6 review) The core deck's halving and summing ``let`` lines were not covered by
       the readers' tests.
     - minor
     - The deck's control section is run by ngspice on a known linear circuit
       (``tests/cases/model_core_known.sp``) and read by ``core_figures``; planted slips (no
       ``/ 2`` on the input current, one transconductor in ``ivss``) are caught.
     - ``tests/test_model_decks.py``
   * - S6-8
     - (stage 6 review) A plot curve failing on an error other than the model's would still
       stop the bench after its figures.
     - minor
     - Every error in a plot curve is named in ``model.json`` and the bench goes on.
     - ``test_curve_not_drawn_names_reason`` (the reading side)
