# Kazmix design failures

Each failure met while designing, with its cause and fix. Block figures come from block
benches run while the first cut was sized (typical corner unless named); whole-circuit
figures name the `signoff sim` bench that made them (schematic).

## Stage 1: first cut

### Whole circuit
1. **Gear integration read the gain 0.4-0.5 dB low.** The conversion bench at tt with
   `method=gear` gave 4.00 dB at the default reltol and 4.40 dB at reltol 1e-4 (225 s a run),
   against 4.44 dB with trapezoidal integration at a 0.5 ps step and 4.49 dB at 0.25 ps.
   Cause: gear's numerical damping of the 79 GHz tones at about 25 points a cycle. Fix:
   `method=trap` in `[spice]` (70 s a run), within 0.05 dB of the 0.25 ps run.
2. **First whole-circuit gain 4.4 dB at tt, against 6.5 dB planned.** Cause: a placeholder
   tail coil (40 pH, k 0.6, 150 fF tap) left the tails tuned off 79 GHz. Fix: the tail coil
   sized with all the tail capacitance (34 pH a half, k 0.5, 2.4 pF tap): 5.58 dB.
3. **The bleed gate bias drifts 0.6 mV between the first and second settled windows.** Cause:
   the IF common-mode loop's slow tail after the LO turns on (VGB 929 mV at 0.5 ns, 944 mV at
   1 ns, 950.2-950.3 mV from 3 ns on). The IF tones agree within 0.003 dB and the IF DC level
   within 15 uV. Fix: the periodicity check holds a bias node to 2 mV between windows
   (12 uA of bleed current, under 1 % of the quad current) and the IF levels to 0.5 mV; the
   figures come from the second window.

3a. **A 1 ns settle left the IF common-mode loop moving inside the first window.** With
   mismatch, 15 of 20 iq runs at tt were void (0.28-0.33 dB, 1.5-2 deg between windows),
   and the conversion bench at slow_hot, fast_cold and fast_hot (bleed gate bias 2.9-4.5 mV
   apart). Cause: the loop settles with about 0.33 ns and overshoots (unity-gain frequency
   0.25-0.58 GHz). Fix: 2 ns of settling before the two windows (6 ns runs); a 17 ns run of
   one sample showed the gains flat within 0.015 dB from 2 ns on.
3b. **With 2 ns of settling, 12 of 100 iq runs were still void (0.06-0.08 dB between
   windows).** Cause: under mismatch each channel's IF offset (up to 12 mV) drifts by tens
   of uV a window as the HBTs warm after the LO starts (thermal time constant about 5 ns),
   and the drift leaks into the 0.5 GHz bin of a -40 dBm tone; the same pattern came back
   with reltol 1e-4 and with a 0.25 ps step, so it is the circuit, not the solver. Fix: the
   iq bench drives -30 dBm (3.2 times the IF tone, still small-signal: under 0.1 dB of
   compression at -22 dBm); three void samples then agreed within 0.03 dB.

### rf_match and gm
4. **Miller multiplication of Cbc through the quad tails.** Without neutralization the quad-
   loaded input was 38-76 mS real a side and moved with the LO state, and the gm collectors
   showed a negative conductance (-3.4 mS at 58 GHz). Cause: Cbc of 16 units a side
   (1.8 fF each) seen through a lagging tail impedance of about 30 ohm. Fix: cross-coupled
   28 fF MIMs from each base to the opposite collector in `cells/gm.sp`; the differential
   Y12 stays within -0.6 to +0.1 mS of zero at every corner.
5. **A transconductance measured single-ended read 80 mS where the differential Gm is 74 mS.**
   Cause: the neutralization MIMs' feed-forward. Fix: Gm is measured with differential drive.
6. **A 50 ohm termination a side spoiled the match (S11 -7.6 dB).** Cause: the two
   transconductors already load the bases with about 15 mS a side at 79 GHz. Fix: a light
   rsil termination of about 190 ohm a side to VBG (the specification's resistively
   terminated match); it costs 0.05 dB of conversion gain (conversion bench, tt).

### quad, bleed and tail coil
7. **With k = 0.6 no tap MIM put the tails' common mode near 2 f_LO.** Cause: the
   common-mode tail capacitance is about 20 % below the differential one, since the bleed
   pair's Miller effect acts differentially only. Fix: k = 0.5 with a 2.4 pF tap:
   common-mode resonance 159-163 GHz at tt.
8. **Servo-biased block benches failed their operating point at slow_hot and fast_cold.**
   Cause: ideal servo loops of 1e9 gain. Fix: bias found once with bounded servos, then fixed
   sources.

### lo_buffer, bias, cm_loop, if_load
9. **Plain l = 2 um NMOS copies of IREF ran 5.6 % high at 1.86 V Vds** (VREF drop 0.137 V).
   Fix: self-cascoded mirror and a shortened last VREF unit.
10. **VLI 27-31 mV low.** Cause: the LO pairs' base current (about 29 uA) loading the
    follower. Fix: a 300 uA follower, 27 um wide.
11. **The VBG replica carried 231 uA instead of 250.** Cause: mirror Vds errors and the base
    current. Fix: the sourcing mirror raised to 8 x IREF.
12. **VBG's output impedance peaked at 240 ohm near 1.4 GHz with 1 pF inside.** Fix: 2 pF in
    the bias block (the match adds 4.1 pF).
13. **The LO tail gave 7.8 mA instead of 7 mA.** Cause: 5 um fingers against a 2.5 um diode.
    Fix: 2.5 um fingers, 70 of them.
14. **An LO load near resonance swung 0.44-0.69 V and moved 2-3.4 deg per 1.5 fF.** Cause:
    a high-Q tuned load (R6). Fix: a detuned, mostly capacitive load (47 ohm rppd + 200 pH +
    37.5 fF): 0.21-0.43 deg per 1.5 fF.
15. **The IF drop at slow_hot reached 0.1505 V with the real bleed pair.** Cause: the loop's
    low DC gain. Fix: the OTA's mirror PMOS narrowed from 8 um to 5 um, which moves its
    resting output to the VGB the bleed needs.
16. **Doubling the OTA current moved the loop's unity-gain frequency only from 0.39 to
    0.45 GHz and dropped the phase margin to 43 deg.** Cause: the input followers' pole. Fix:
    followers at 200 uA (+5 deg); the unity-gain frequency stays 0.25-0.58 GHz (open).

### Measurement code
17. **ngspice writes a complex vector's two columns under one name**, and the first reader
    took them as two real vectors: the bleed bench read -94 mS and the S11 sweep +2.6 dB.
    Fix: `read_wrdata` joins a repeated name into one complex vector; test
    `test_complex_columns_and_bleed_conductance`.
18. **`wrdata all` of a noise plot with 5371 device contributions wrote truncated, duplicated
    names.** Fix: the noise bench writes ASCII raw files, read by `read_raw_ascii`.

## Stage 2: corners

### Where the gain went
The stage 1 circuit missed conversion gain at slow_hot (-0.05 dB). Before any change, the
conversion bench was run once more at every corner with the base, tail and IF nodes saved (a
scratch copy of the deck, 4 ns with one 2 ns window after 2 ns of settling, schematic; it read
the same 5.53 dB at tt as the 6 ns bench). Each stage's figure is the ratio of differential
tones: port to bases and bases to tails at 79 GHz, tails to IF from 79 to 0.5 GHz. "Bases to
tails" is the transconductors' Gm into their real tail load (quad emitters, bleed pair, tail coil),
"tails to IF" the quads' switching and tail division into the IF load.

| corner | gain dB | port to bases dB | bases to tails dB | tails to IF dB | LO at the bases, V a side |
|---|---|---|---|---|---|
| tt | 5.53 | -0.04 | 8.10 | -2.52 | 0.203 |
| slow_cold | 4.50 | -0.15 | 7.38 | -2.74 | 0.169 |
| slow_hot | -0.04 | -0.29 | 4.47 | -4.22 | 0.150 |
| fast_cold | 9.00 | 0.28 | 11.05 | -2.32 | 0.269 |
| fast_hot | 5.33 | 0.16 | 8.64 | -3.46 | 0.240 |

A transconductor alone (.ac, collectors held at 0.95 V, bases at the bias block's VBG) gave a
differential Gm of 37.2 mS at tt, 38.7 at slow_cold and 45.8 at fast_cold at 79 GHz; the same
block bench at 125 C failed its operating point (the HBT self-heating stall that known-here.md
names) and was not pursued. What-if copies of the whole circuit at slow_hot, each against the
stage 1 circuit (+dB at 79 GHz):

| change | tt | slow_hot |
|---|---|---|
| IF load 1.5 x (quad current 1.8 to 1.2 mA, bleed share 0.5 to 0.7) | +2.3 | +2.5 |
| the same, and the LO tail current 1.33 x | | +2.7 |
| the same, and the gm current 1.33 x (the IF drop then rose to 0.21 V: the loop ran out of range) | | +4.0 |
| IF load 1.5 x, tail coil 102 to 90 pH differential | +3.1 | +3.4 |
| IF load 1.5 x, tail coil 72 pH differential, match coil 17.5 pH | +4.2 | +5.3 |
| IF load 1.5 x, tail coil 63 pH differential, match coil 17.5 pH | +3.7 | +5.5 |

So the stage 1 loss had three parts: the tail tank tuned below the band (the 76 to 81 GHz
gain fell at every corner; 2.8 dB at slow_hot came back from retuning the tail coil and the match alone), the IF load held
at 72 ohm by a quad current of 1.8 mA, and Gm falling with temperature (about 2 dB between 27 and
125 C at constant current). The LO swing was not the main loss: 33 % more LO current gave 0.2 dB.

19. **Conversion gain -0.05 dB at slow_hot.** Cause: above. Fix: the tail coil at 72 pH
    differential (tail_coil in models/coil.sp, k = 0.36 so the common mode keeps its 17 pH),
    the IF load at 124 ohm with the quad at 1.0 mA and the bleed pair at 3 mA (22 um), VLI at
    VDD - 0.45 V (0.01 V more LO swing at slow_hot, and the LO pair's peak Vce down from 1.47 to
    1.42 V at slow_cold). Schematic gain (scratch probe): tt 9.5, slow_cold 9.7, slow_hot 4.9,
    fast_cold 12.3, fast_hot 8.4 dB. Cost: the bleed share is 0.70, outside the stretch row's
    0.4-0.6; compression at fast_cold grew from 0.10 to 0.26 dB (limit 1).
20. **More degeneration did not buy temperature stability.** Emitter resistors of 80 and 101 ohm
    (from 59) lost 0.7-0.8 and 1.3-1.6 dB at every corner alike: the unit's re (103 ohm at tt,
    136 at 125 C) still dominates. Not taken.
21. **S11 -7.1 dB at fast_cold and -7.3 at slow_hot after the retune.** Cause: the base node sits
    near 25 ohm a side (32 transconductor inputs and the coil's loss), below the 50 ohm source,
    and a shunt coil with a series MIM can only step down. Fix: a step-up match, 400 pH across
    the pins and 160 fF in series, with a light termination: S11 under -9.5 dB at every corner in
    the quiescent sweep. Cost: the port-to-base transfer fell by 0.3-1.7 dB, which the IF load
    above paid for.

### The drawn core
22. **Extraction cost 3 dB at tt in the core's first layout.** Cause: 35 fF of tail wiring
    (P and N buses side by side in every row, 44 fF between the tails) detuned the tail tank.
    Fix: one side per double row sharing its collector bus, the quad as a column on the tail
    buses; the tails then carry 27 fF (1.7 fF between them).
23. **The tails carried up to 4 mA on 0.4 um Metal3 and the bleed drains 3 mA through one
    Via2.** Cause: sized for capacitance alone. Fix: Metal5 tails tapered by the current each
    piece carries and via stacks of four cuts a level, against the kit's 105 C limits halved for
    125 C (an assumed activation energy of 0.9 eV; the kit gives no 125 C figure). The tails
    then carry 28.7 fF.
24. **Collector via stacks on the collector bar coupled 0.56 fF a unit to the emitter.** Fix:
    stacks beside the device (3.2 fF a tail in all).
25. **The 64 transconductor units extracted as renumbered devices on nets called emitter____,**
    so no bench could probe a unit. Fix: each emitter net is labelled with its schematic name
    in layout/core.py; the probes read xgm_i_ep1 and @q...xgm_i_xqp1 (underscores: the core
    sits inside kazmix.sp). The bleed PMOS extract finger by finger, so the headroom bench takes
    the bleed current from the balance at each tail.
26. **With the extracted core the match fell 3.3-4.3 dB (port to bases) and the LO swing from
    0.22 to 0.19 V at tt.** Cause: 60 fF of base wiring (13 fF of it to the emitters) and 7 fF on
    each LO net. Fix: match coils 18 to 14.5 pH, tail coil 72 to 65 pH differential, LO load MIM
    37.5 to 24 fF (scratch copies of the conversion deck on the extracted core): 8.6 dB at tt,
    3.5 dB at slow_hot (`signoff sim` conversion, extracted). That tuning still peaked below
    the band (spread 2.7 dB at slow_hot in a sign-off run that was stopped); the tail coil went
    to 54 pH and the match coils to 14 pH: 4.52 dB at slow_hot and a spread of 1.37 dB at
    worst (CI run of 7cc9797).
27. **An extracted run took 2.2 times the schematic's CPU time** (131 s against 59 s for 4 ns at
    tt, sparse solver). KLU ran it in 66 s with the same figures to 0.01 dB, but lost the
    operating point under mismatch at fast_hot (singular matrix), and with a 1e12 ohm shunt at
    fast_hot nominal; taking the operating point with the sparse solver and switching to KLU
    for the transient (`option klu`) still failed, because the transient's own operating point
    starts again from nothing (core bench, slow_hot). Not fixed: the benches stay on the sparse
    solver, and CI's CPU sum is over its budget (signoff/pending, cpu_budget). Lumping the
    coupling capacitors to ground saved a third but moved the gain by 0.2 dB; not taken.
28. **A band bench at slow_hot ran past signoff's 30 minute limit** on a machine loaded with about
    20 simulations. Cause: load, not the circuit. No run of a bench may rely on an idle machine;
    CI runs alone.

### Crossed corners
Each short block bench (kick, bleed, cmloop) and the conversion deck were run once outside CI
on the extracted core (scratch copies, one sample, nominal) at four crossings: ss transistors
with bcs passives at 1.9 V, -40 C and 125 C; ff with wcs passives at 2.1 V, 125 C; ff with bcs
passives at 1.9 V, 125 C.

| crossing | gain dB | port to bases dB | LO V a side | kick | bleed margin mS | cm loop PM deg |
|---|---|---|---|---|---|---|
| ss, bcs, 1.9 V, -40 C | 5.80 | -3.33 | 0.235 | 6.5e-5 | 3.21 | 60.9 |
| ss, bcs, 1.9 V, 125 C | 1.92 | -3.29 | 0.202 | 3.2e-5 | 4.12 | 75.3 |
| ff, wcs, 2.1 V, 125 C | 10.46 | 0.72 | 0.242 | 1.7e-4 | 1.75 | 63.4 |
| ff, bcs, 1.9 V, 125 C | 7.70 | -1.15 | 0.270 | 3.2e-5 | 2.14 | 71.4 |

No block stops working: the bleed pairs stay lossy, the kick decays, the loop keeps its margin.
29. **Conversion gain 1.92 dB with slow transistors and best-case passives at 125 C.** Cause:
    the match's MIMs and the base wiring shrink while the slow HBTs' Gm falls, and the input
    match detunes by 3.3 dB. Not mended. The combination lies outside the five sign-off
    corners, and the datasheet (section 3) states it as a limit of use.

### Benches and the IF common-mode loop
30. **The stage 1 IF loop took 2-3 ns to settle after the LO turned on** (unity gain 0.26-0.58
    GHz). Cause: the wide pair and long mirror put poles near the crossover. Fix: a
    minimum-length pair and mirror; unity gain 0.6-1.2 GHz, phase margin 53-71 deg
    (cmloop bench, extracted core).
31. **The new IF load and bleed pair raised the loop's plant gain 1.8 times; the old loop read
    28.5 deg at slow_cold.** Fix: the pair current halved.
32. **With a 1.45 um mirror the IF sat 5.6 mV below VREF at slow_hot (IF drop 0.1503 V).** Fix: a
    1.3 um mirror.
33. **A one-window fit read the IF's second harmonic under mismatch as 0.15 dB of drift, and the
    157.5 GHz product as 0.04 dB.** Fix: the fit reaches 0.5 ns back before the window, takes the
    grid's harmonics to 2.5 GHz as static, and works on one-LO-period and one-RF-period moving
    averages.
34. **With the cm_loop's inputs swapped the loop latches to a rail and `phase_margin` stopped
    with an error.** Fix: such a loop reads -180 deg.
35. **From 1.75 ns the bleed gate bias still moved 2.0-2.2 mV at fast_hot, and 11 of 20 iq
    samples there were void.** Fix: the window starts at 2.25 ns (13 % more CPU). A faster
    sense divider (2 x 10 kohm) did not help (2.24 mV).
36. **The s11 bench's three tones beat at 2-5 GHz on the bleed gate bias**, which the bias fit
    read as 2.2 mV of drift at fast_cold. Fix: that bench's fit takes the grid's harmonics to
    5 GHz as static.
37. **The minimum-size loop has a large offset: the I and Q IF levels differ by 13 mV sigma**
    (operating point, 19 samples, fast_hot; 9 mV for the stage 1 loop), and 10 mV of it moves
    the I/Q phase by 1.26 deg. Not fixed: four times the pair's and mirror's area gave 7 mV and
    a slower loop (runs/iq_attempts).

### CPU time and the solver
38. **CI's simulations took about 24,500 CPU-seconds** (CI run of 7cc9797), where a 2-core
    machine needs 11,000 to finish in 120 minutes. Cause: the sparse solver on the extracted
    core (failure 27), and the iq bench's 100 runs. Fix: KLU with a 1 Gohm shunt on every node
    (`rshunt=1e9`, 2 nA at VDD) in kazmix.toml. The shunt lets KLU's gmin stepping through
    the rppd's inner nodes, which it had reported singular; a 1e12 ohm shunt still lost the
    operating point of the conversion deck at fast_hot. The figures stay within 0.002 dB and
    0.002 deg of the sparse solver's (CI runs of 7cc9797 and 9c17f53: conversion gain 4.5234
    and 4.5217 dB at slow_hot, gain mismatch 0.58826 and 0.58841 dB, phase error 8.8445 and
    8.8463 deg), an iq run takes 35-44 s in place of 60-90 s, and CI's simulations sum to about
    5,950 CPU-seconds (CI run of 9c17f53, 816 s on 8 cores).
39. **The core bench's operating point still fails under KLU** at tt and one more corner with
    the 1 Gohm shunt (it held with 1e12 ohm). Fix: core.toml keeps the sparse solver; its five
    runs cost about 400 CPU-seconds (CI run of 9c17f53).
40. **ngspice has no .noise under KLU** ("Noise simulation is not (yet) supported"). Fix: the
    noise bench asks for `.option sparse` after signoff's own options.

### I/Q mismatch in the stage 2 circuit
41. **The pending list blamed the quads for the gain mismatch and the IF loops for the phase
    error, from the stage 1 attribution.** In the stage 2 circuit the transconductor units carry
    both at the worst sample (runs/attribution/stage2.md): their area draws give 0.40 of the
    0.59 dB and 6.7 of the 7.5 deg at tt, the phase through their collector capacitance on the
    tails (1.85 deg per fF at tt) and the gain through their DC current. A shared emitter
    resistor per transconductor cut the worst gain mismatch to 0.47 dB at tt (runs/iq_attempts
    section 5); not taken.

## Stage 3: the model

### Model bench
42. **The model's core run lost its operating point at slow_hot under KLU** ("Transient op
    failed, timestep too small", `signoff sim` of the model bench), as the core bench did
    (failure 39). Fix: `benches/model/core.sp` and `gmdc.sp` ask for `.option sparse`; a core
    run then takes about 55 s in place of 33 s.
43. **The LO buffer's swing at fast_cold, 0.62 V differential, lay outside the core's LO sweep**
    (EMF 0.16-0.30 V a side gave 0.28-0.53 V at the quad bases), and the model stops rather
    than extrapolate. Fix: the sweep takes 0.15, 0.26 and 0.37 V a side.
44. **The core run's settledness check failed at fast_hot** (0.051 dB of drift on the I current
    over the window, limit 0.05). Cause: the IF pins' currents carry the 76 and 80.5 GHz tones
    into the IF load's capacitance, and the measure module's drift fit nulls only the LO and
    the 79 GHz tone; the same run's tone agreed within 0.03 dB between two coherent windows
    1 ns apart. Fix: the model bench compares plain transforms of the window and of the one
    1 ns earlier, both exact for every tone of the 0.5 GHz grid.
45. **The chirp's first target, 30 m plus half a range bin, lay 0.05 of a bin from a bin**
    (30 m itself is 800.55 bins of 3.747 cm), so it tested no interpolation. Found by
    `test_chirp_finds_a_target_between_bins`. Fix: the target at 800.5 bins, 29.994 m.

## Stage 4: the I/Q gain route

### IF common-mode loop
46. **The MOS, resistor and MIM route of the gain mismatch was never measured, and it was the
    IF common-mode loops.** runs/attribution/stage4.md: with every device's draw split, the
    loops alone gave 0.08-0.15 dB at eight of the nine samples over 0.4 dB and 0.44 dB at
    fast_hot sample 18. Their input offset (12.6 mV sigma of I-Q IF level at tt) moves the
    quad current 0.8 % per mV, and the gain 0.012-0.019 dB per mV. The short devices of the
    error amplifier carried it (2 nm length sigma on 0.13 um). Fix: failures 47-49.
47. **An error amplifier of larger devices cost the loop its phase margin.** 32u/0.5u input
    devices took slow_cold from 53 to 21 deg, because XM2's drain capacitance sits on VGB,
    where the bleed gates' network leaves a second pole; every size that kept 45 deg left 6-9
    mV of offset, and at fast_hot sample 4 that still gave 0.54 dB. An RC network on VGB
    restored 56 deg but cut the hot corners' crossover to 0.23-0.29 GHz, and the bleed gate bias
    then drifted 2.5 mV over the window (limit 2 mV). Fix: the amplifier stays small and a
    slow servo of large devices holds the IF common mode at DC (1.9 mV sigma, 52-74 deg).
48. **A larger sense follower behind the 20 kohm averaging resistors left a slow tail** after
    the LO turned on: the gate capacitance against the 60 fF feed-forward MIMs is a pole-zero
    pair at about 3 ns, and VGB drifted 2.1-2.2 mV over the window at fast_hot. Fix: a follower
    on each IF line and an rppd average of their sources, so no sense node is high-impedance.
49. **The servo's 0.4 pF of input gate on the followers' sources cost 10 deg** (slow_cold 41 in
    place of 52). Fix: 20 kohm rppd low-passes between the followers and the servo's gates.

### Transconductor DC route
50. **A 320 ohm resistor in the bias replica's emitter, to track a 10 ohm resistor shared by each
    transconductor, cost 0.15 dB of gain and slowed the VBG loop** (its replica transconductance
    fell from 6.1 to 2.1 mS): VBG crept 4 mV over the run after the LO turned on and the cell
    current with it. Fix: the replica's emitter resistor returns to both shared nodes
    (cells/gm_return.sp), so VBG follows them and the replica keeps its 59 ohm; 0.03 dB of gain.

### Solver and benches
51. **KLU lost the operating point of the iq deck at two to four samples** of the stage 4
    circuit (slow_hot and fast_hot samples 7, 10, 15, 17, depending on the shunt): the HBTs'
    temperature went NaN in gmin stepping, then a cm_loop node or an rppd's inner node was
    singular. A 3 Mohm shunt found every one of them, but the CI run made with it moved VREF
    by 13 mV and the transconductor current by 7 % (operating points with 3 Mohm and 1 Gohm),
    and read the conversion gain 0.6 dB low. Fix: the shunt stays 1 Gohm and the benches set
    the servo integrators' nodes (ZS, ZD) near 1.4 V with .nodeset; the four decks then
    converged.
52. **The core bench's Q tone failed its drift fit at slow_cold** (0.10 dB over the last window,
    limit 0.05) while plain DFTs of 2 ns windows 0.5 ns apart agreed within 0.005 dB. Fix: RF at
    -30 dBm in benches/core.sp, as the iq bench; the fit then reads 0.004 dB.

## Stage 5: device limits and the bias loop

### lv device limits
Old voltages from a scratch copy of the headroom deck that wrote every lv device's terminals
(LO on, window from 2.25 ns); new ones from `signoff sim ... headroom` (row mos_soa).
53. **XMN2T, the VREF copy's self-cascode top, had |Vds| 1.65 V at fast_cold** (1.46 V at
    fast_hot), over the kit's 1.6 V: the VREF string drops 0.126 V, so the copy held the rest
    of a 2.1 V supply. Fix: a sg13_hv cascode XMN2C over it, gate at VDD: XMN2T 0.84 V at
    fast_cold, 0.69 V at fast_hot. A 10u/1u cascode first took 1.27 V of Vgs at slow_cold and
    left XMN2T's drain at 0.63 V, at the edge of the copy's flat range (0.6 V); 40u/0.5u leaves
    0.87 V (operating points, slow_cold and slow_hot).
54. **XMB, the VLI follower, had |Vds| 1.70 V at fast_cold** (1.67 V at fast_hot), its drain at
    VSS. Fix: a diode XMBD (10u/0.5u) under it takes 0.51 V: XMB 1.19 V at fast_cold, 1.17 V at
    fast_hot. Its Vsg, matched to XMA's, moved under 1 mV.

### Solver
55. **KLU lost the cmloop deck's operating point at tt** once XMN2C and XMBD were in: the HBTs'
    temperature went NaN in gmin stepping, with the cascode's source and the diode's node
    starting from 0 V; the sparse solver, or a .nodeset on those two nodes, found it. Fix: the
    bias cell sets them (.nodeset inside the subcircuit), and the cm_loop cell its own nodes,
    which 14 decks had each set by their instance paths (failure 51). The planted fault's deck
    (VBG's MIM on N) then still lost it at tt, with the same DC circuit; VBG, N and C start
    near their levels too, and it reads 37.1 deg there.
56. **The CI run of 28e6a6c lost the operating point of iq fast_hot sample 3** under KLU (the
    HBTs' temperature NaN in the first iteration, then XRG's inner node singular), and two more
    iq runs found theirs only by the transient fallback. The sparse solver found it, as did a
    300 Mohm shunt; moving the cell nodesets about only moved the failures to other samples.
    Fix: a 300 Mohm shunt (7 nA at VDD), screened on all 185 decks of that run (spec and
    faults, operating point alone): every one converged without the fallback, 31 uV or less
    from the 1 Gohm points on the IF nodes.

### CPU time
57. **All of CI took about 12,400 CPU-s** (the CI run of 28e6a6c: 10,926 in the spec runs, 841
    of them the core's own configuration, and 1,479 in the fault reruns, which scratch runs
    shared the machine with for their last minutes), against 11,000; the CI run of 23cd1c4,
    alone on the machine, summed 15,307 (its iq runs 63 s each, and the model's slow_hot corner
    three times as long as before: 58). An iq run alone takes 45-50 s,
    54 s in CI with eight at a time, and the iq bench is 100 of them. What each lever gives,
    measured on iq tt sample 4: device evaluation is
    35 of the 45 s, and the PSP MOS take most of it: the extracted bleed pairs' 44 finger
    instances alone cost 23 % (merged into four, a timing test only). A 0.75 ps step saves 14 %
    but moves the Q offset 0.4 mV and the phase 0.1 deg; a 1 ps step saves nothing (the local
    error then sets the step) and fails the drift check; reltol 2e-3 and vntol 1e-5 save 2 %
    of the iterations; the window cannot start earlier (from 2.0 ns the bleed gate bias drifts
    2.0-2.1 mV at six fast_hot samples, limit 2 mV); the sparse solver is twice as slow. Wider
    bleed fingers would cut the instance count but add gate resistance at 79 GHz that a
    capacitance-only extraction does not show. Open: ci_cpu_budget in signoff/pending.
58. **The model bench took 1,021 s at slow_hot in the CI run of 23cd1c4** (329 s in that of
    28e6a6c), and as long again in the fault's rerun: its core deck, on the sparse solver, took
    611 s at one LO amplitude with 8,508 time points and none rejected; the same deck took 73 s
    in the run before, with its LO DC level 47 uV apart. Rerun alone it took 226 s on the sparse
    solver and 55 s under KLU. Under KLU the operating points of all ten core decks (spec and
    fault, five corners) were found alone, but the CI run of c156611 lost the one at fast_hot
    within its transient. Not fixed: the model's core decks stay on the sparse solver, whose
    time varies, and the CPU sum with them (ci_cpu_budget).

## Stage 6: the model across the band

59. **The model's band curve sat 1.25 dB under the band bench at 76 GHz and 0.9 dB over it at
    81 GHz** (fast_cold, CI run of 23cd1c4), with the opposite slope. Its core run held the LO
    at 78.5 GHz and took 76 and 80.5 GHz as further RF tones, so 76 GHz was a lower sideband at
    a 2.5 GHz IF, read with upper-sideband phase, and neither edge saw the quads switched at its
    own LO frequency or the LO buffer's swing there. Fix: each band point has its own core run
    with the LO 0.5 GHz below it (75.5, 78.5, 80.5 GHz), upper sideband only; the LO amplitude
    sweep stays at 78.5 GHz, and the edges are moved to the buffer's swing at their own LO by
    the sweep's LO dependence. The model then lies within 0.15 dB of the band bench at 76, 79
    and 81 GHz at every corner (signoff sim runs of the model bench at the five corners,
    against the band bench of the CI run of 23cd1c4).
60. **The model's core decks under KLU lost the operating point at fast_hot** (timestep too
    small in the transient's operating point, after gmin stepping failed with the IF pins'
    node singular), as they had at slow_hot in stage 3. Fix: .nodesets on the IF and tail
    nodes, after which all five corners converged under KLU at 27-38 s a run (the sparse
    solver had taken 45-611 s); the sparse solver stays as a fallback that the bench reports
    on stderr. benches/core.sp gets the same nodesets.
61. **The core's own configuration ran on the sparse solver** (about 840 CPU-s a CI run), as
    its bench lost the operating point under KLU at tt and fast_hot. With the model core deck's
    .nodesets on the IF and tail nodes it converges under KLU and the 300 Mohm shunt at all
    five corners in 281 CPU-s (signoff sim of the five corners), its gain 0.02-0.03 dB and its power
    0.3 % under the sparse solver's. signoff/core.toml now uses kazmix.toml's options.
62. **The headroom bench read every HBT's Vce with the LO at 78.5 GHz only**, where the model
    bench now shows the LO buffer swinging 5-6 % less than at 75.5 GHz, the band's lowest LO.
    The LO pair's Vce rises with the swing: 1.453 V worst at 75.5 GHz (fast_cold) against
    1.441 V at 78.5 GHz (slow_cold), limit 1.5 V (signoff sim of the headroom bench at five
    corners with the LO at 75.5 GHz). Fix: the headroom bench runs at 75.5 GHz (RF 76 GHz).
    Its other rows (quad Vbc, gm Vce, IF drop, mos_soa) read within 0.1 mV of their 78.5 GHz
    figures.
63. **All of CI took 12,035 CPU-s** (the CI run of 2fffd8b, alone on the machine: 10,364 in the
    spec runs, 1,671 in the fault reruns) against 11,000, down from 15,307 in that of 23cd1c4.
    The model's core decks under KLU (60) took 27-38 s a run alone and 45-60 s in CI, five a
    corner; the core's configuration under KLU (61) 329 s. A profile of one iq run (perf, tt
    sample 1, 40 s alone) gives the PSP model's evaluation 35 % of the samples and the maths
    library's pow, exp and log, which PSP calls most, 15 % more; the rppd resistors' model 4 %;
    ngspice's own code (the HBTs' VBIC, the KLU solve, step control) 37 %. Eight copies of that
    run at once took 41 s each against 40 s alone, so the machine's load, not the eight-wide
    schedule, made the CI run of 23cd1c4 slower (63 s an iq run). The CI run of cccdd7b, the
    same circuit and benches with documents changed, summed 11,315 (headroom 524 against 778,
    the model 1,537 against 1,868), so one run's sum moves by 6 % or more. Open: ci_cpu_budget.
