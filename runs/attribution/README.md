# I/Q mismatch attribution by block

This folder holds the I/Q gain mismatch, phase error and IF offsets of the iq bench when the
kit's mismatch acts on one group of devices at a time and every other device stays nominal.
The per-sample figures line up with the sign-off's samples 1-20, because every group deck
uses the sign-off's seeds and keeps each device's own draw. All runs are schematic runs of
the commit d1f00ba at slow_hot and fast_hot (iq bench: RF -30 dBm at 79 GHz, LO 78.5 GHz,
read by `python3 -m kazmix.measure iq`). attribution.csv holds one row per group, corner and
sample. stage2.md holds a smaller attribution of the stage 2 circuit, whose routes differ.

## 1. How the sign-off applies mismatch

`signoff sim signoff/kazmix.toml iq --corner C --samples N` writes, for sample k, a deck
run.sp that loads the kit's `*_mismatch` library sections of the corner (cornerMOSlv.lib
mos_ss_mismatch, cornerRES.lib res_wcs_mismatch, cornerCAP.lib cap_wcs_mismatch, cornerHBT.lib
hbt_wcs_mismatch at slow_hot; the ff and bcs sections at fast_hot) and sets `.option seed=k`.
The cells come in cells.spice beside it. In these sections every kit device draws its own
deviations with agauss or gauss at netlist expansion: npn13G2 its area (sigma 10 %), rppd and
rsil their sheet resistance, width and length, cap_cmim its area, sg13_lv MOS their W, L, Vth
and mobility. Each device's mismatch is switched off by its instance parameter mm_ok=0.

All draws come from one random stream, taken in the order in which ngspice expands the
netlist. A device with mm_ok=0 draws nothing, so setting mm_ok=0 on a block alone shifts the
draw of every device expanded after it, and the samples no longer match the sign-off's.

## 2. How the group decks were made

Each group deck is signoff's own run.sp and cells.spice (taken from
`signoff sim signoff/kazmix.toml iq --corner slow_hot,fast_hot --samples 2 -j 3 --out
build/signoff/mm_ref2`, in a clone at d1f00ba) with one change. Every kit device outside the
group gets mm_ok=0, and in its place as many discarded draws as it would have taken, so that
every device of the group keeps its exact draw. A discarded draw is an instance of

    .subckt mmdraw
    .param d='agauss(0, 1, 1)'
    R1 0 0 {1+0*d}
    .ends mmdraw

(ngspice evaluates a parameter only where it is used, hence the shorted resistor). The number
of draws a device takes was counted on this kit with ngspice-45, by the shift it causes in a
later probe draw. It does not depend on the device's size or finger count:

| device | draws |
|---|---|
| npn13G2 | 1 |
| rppd, rsil | 3 |
| cap_cmim | 2 (both .if branches are evaluated) |
| sg13_lv_nmos, sg13_lv_pmos | 24 (every .if branch of the model is evaluated) |
| cparasitic | 0 |

Note that a resistor with mm_ok=0 takes nsmm_rsh = nsmm_w = nsmm_l = 1, the centre of the
kit's gauss(1, 1, ...) draw, so the nominal devices sit at the mean of the mismatched ones.

The decks were checked before any run. An operating-point copy of each deck prints all 611
mismatch parameters of the circuit (HBT area, resistor nsmm_rsh, nsmm_w and nsmm_l, MIM
capacitance, MOS w, l, delvto and factuo). In every group deck the group's parameters equal
those of the all-on deck to all ten printed digits and every other parameter equals the
nominal deck's; this held for all five groups at tt seed 1, slow_hot seed 17 and fast_hot
seed 20, and for the split groups at slow_hot seed 17 and fast_hot seed 9.

The groups are:

| group | devices with mismatch |
|---|---|
| gm | both transconductors (cells/gm.sp: 64 npn13G2 units, 64 rppd emitter resistors, 4 neutralization MIMs) |
| quad | both quads (cells/quad.sp: 8 npn13G2) |
| bleed | both bleed pairs (cells/bleed.sp: 4 PMOS, 4 MIMs, 4 rppd) |
| lo | both LO buffers (cells/lo_buffer.sp: 4 npn13G2, 2 NMOS tails, 10 rppd, 12 MIMs) |
| rest | rf_match, bias, both cm_loop, both if_load, and the two tail-tap MIMs of cells/kazmix.sp |
| rest_cm | both cm_loop cells alone (split of rest, at fast_hot) |
| lo_q | the four LO pair HBTs alone, XQP and XQN (split of lo, at slow_hot) |
| gm_q | the 64 transconductor HBT units alone, without emitter resistors and MIMs (split of gm, at slow_hot) |
| all | every device (the sign-off's own deck) |


## 3. How the decks were run

Every run is `ngspice -b run.sp` in its own folder, with signoff's .spiceinit (num_threads=1,
the kit's OSDI models), at most three runs at once, then `python3 -m kazmix.measure iq --run
FOLDER` from the clone's root. Sample k uses `.option seed=k`, as the sign-off does. The
scripts that write, check and run the decks stay in the clone (/work/mm/attr: mkdeck.py,
check_draws.py, runqueue2.py); they are not part of the repository. The steps were:

    git clone -q /work/main /work/mm && cd /work/mm        # at d1f00ba
    signoff sim signoff/kazmix.toml iq --corner tt --samples 2 --out build/signoff/mm_probe
    signoff sim signoff/kazmix.toml iq --corner slow_hot,fast_hot --samples 2 -j 3 \
        --out build/signoff/mm_ref2
    python3 attr/check_draws.py build/signoff/mm_ref2/spec/iq/slow_hot_sample_1 17 /tmp/chk_sh \
        gm quad bleed lo rest gm_q gm_r gm_c
    python3 attr/runqueue2.py 3        # jobs GROUP:CORNER:SEED:4 from attr/queue2.txt

The run was shortened from 6 ns to 4 ns (`tran 0.5p 4n 0 0.5p`: 2 ns of settling, then one
2 ns window; kazmix.measure then has one window and skips its two-window periodicity check).
The all-on deck was run at both lengths on the sign-off's samples 1 and 2, as shown below.
The 6 ns rows are signoff's own figures.

| corner | sample | gain mismatch 6 ns / 4 ns (dB) | phase error 6 ns / 4 ns (deg) | difference |
|---|---|---|---|---|
| slow_hot | 1 | 0.0337 / 0.0539 | 0.638 / 0.589 | 0.020 dB, 0.05 deg |
| slow_hot | 2 | 0.2463 / 0.2619 | 1.149 / 1.191 | 0.016 dB, 0.04 deg |
| fast_hot | 1 | 0.0899 / 0.0865 | 0.460 / 0.381 | 0.003 dB, 0.08 deg |
| fast_hot | 2 | 0.0286 / 0.0254 | 1.024 / 1.106 | 0.003 dB, 0.08 deg |

Three samples lie within 0.02 dB and 0.2 deg. Slow_hot sample 1 differs by 0.0202 dB, just
over 0.02 dB, so the 4 ns figures carry up to about 0.02 dB of unsettled drift at slow_hot.
That is small against the group figures compared below.

The all-on deck written by the same script was run at 6 ns for slow_hot sample 2, and it
reproduced the sign-off's figures for that sample to every printed digit (0.246261 dB, 1.14894
deg, -2.04636 mV, 9.67777 mV). Two more samples were run at both lengths, the two worst of
the all-on 4 ns runs at slow_hot. Sample 7 reads 0.7937 dB and 1.366 deg at 6 ns against
0.7824 dB and 1.348 deg at 4 ns; it is the stage 1 sign-off's worst of 0.79 dB. Sample 20
reads 0.7693 dB and 1.058 deg at 6 ns against 0.7844 dB and 1.053 deg at 4 ns. At fast_hot
the two worst phase errors of the all-on 4 ns runs were rerun at 6 ns: sample 12 reads 3.920
deg and 0.060 dB at 6 ns against 3.945 deg and 0.048 dB at 4 ns, and it is the stage 1
worst of 3.92 deg; sample 6 reads 3.894 deg and 0.171 dB against 3.889 deg and 0.178 dB.

attribution.csv also holds the nominal deck's run at each corner as group none (sample 1:
the seed draws nothing there).

The 302 runs at 4 ns took 36-160 CPU-seconds each, 21,211 CPU-seconds in all, and the five
6 ns runs 64-121 s each, on a machine shared with other jobs.


## 4. Results by group

The tables below give, for each group, the worst of the
samples and the rms over the samples of the gain mismatch and the phase error as
kazmix.measure prints them (magnitudes), and the standard deviation (n - 1, as the
sign-off computes it) of each IF offset. The sample holding the worst value is in
parentheses. Every figure is a 4 ns schematic run.


### 4.1 slow_hot (ss, 1.9 V, 125 C, res, cap and hbt wcs)

The groups at slow_hot read as follows.

| group | samples | gain mismatch worst (dB) | gain mismatch rms (dB) | phase error worst (deg) | phase error rms (deg) | offset I sigma (mV) | offset Q sigma (mV) |
|---|---|---|---|---|---|---|---|
| gm (both transconductors) | 20 | 0.047 (s15) | 0.018 | 1.92 (s8) | 0.88 | 0.00 | 0.00 |
| quad (both quads) | 20 | 0.873 (s15) | 0.341 | 1.52 (s15) | 0.60 | 6.65 | 8.10 |
| bleed (both pairs) | 20 | 0.059 (s7) | 0.028 | 0.05 (s17) | 0.03 | 0.00 | 0.00 |
| lo_buffer (both) | 20 | 0.884 (s20) | 0.230 | 0.57 (s1) | 0.27 | 0.00 | 0.00 |
| rest (rf_match, bias, cm_loop, if_load, tap MIMs) | 20 | 0.073 (s15) | 0.034 | 1.63 (s15) | 1.01 | 0.20 | 0.26 |
| gm, HBT units only | 20 | 0.032 (s15) | 0.014 | 1.90 (s8) | 0.88 | 0.00 | 0.00 |
| lo_buffer, HBT pair only | 20 | 0.877 (s20) | 0.229 | 0.55 (s9) | 0.27 | 0.00 | 0.00 |
| all on (reference) | 20 | 0.784 (s20) | 0.362 | 2.32 (s18) | 1.31 | 6.51 | 7.67 |


### 4.2 fast_hot (ff, 2.1 V, 125 C, res, cap and hbt bcs)

The groups at fast_hot read as follows.

| group | samples | gain mismatch worst (dB) | gain mismatch rms (dB) | phase error worst (deg) | phase error rms (deg) | offset I sigma (mV) | offset Q sigma (mV) |
|---|---|---|---|---|---|---|---|
| gm (both transconductors) | 20 | 0.216 (s15) | 0.109 | 1.96 (s8) | 0.85 | 0.00 | 0.00 |
| quad (both quads) | 20 | 0.266 (s15) | 0.101 | 1.22 (s15) | 0.45 | 2.77 | 3.23 |
| bleed (both pairs) | 20 | 0.057 (s7) | 0.024 | 0.43 (s7) | 0.18 | 0.00 | 0.00 |
| lo_buffer (both) | 20 | 0.159 (s20) | 0.044 | 1.90 (s20) | 0.61 | 0.00 | 0.00 |
| rest (rf_match, bias, cm_loop, if_load, tap MIMs) | 20 | 0.273 (s3) | 0.148 | 3.39 (s3) | 1.99 | 0.15 | 0.19 |
| rest, cm_loop only | 20 | 0.260 (s3) | 0.145 | 3.48 (s3) | 1.97 | 0.00 | 0.00 |
| all on (reference) | 20 | 0.238 (s16) | 0.151 | 3.94 (s12) | 2.03 | 2.60 | 3.04 |


## 5. Sums and shares

The groups add up. For each sample the signed figures of the five groups (I gain over Q gain
in dB, and wrap(angle I - angle Q - 90) in deg, read from each run's waveform with
kazmix.measure's own functions) were summed and compared with the all-on run of the same
sample. The nominal deck (every device with mm_ok=0 and its discarded draws) has an imbalance
of its own, +0.0012 dB and -0.014 deg at slow_hot and +0.0121 dB and -0.031 deg at fast_hot.
Each group run holds it once, so it was taken off each group before the sum and added back
once. The table below gives the rms and largest difference between the all-on run and that
sum over the 18 samples whose all-on waveform was kept (the all-on 4 ns runs of samples 1 and
2 kept none), and each group's share of the summed mean squares of the signed figures less
the nominal imbalance, over 20 samples.

| corner, figure | all-on minus sum (rms, max) | gm | quad | bleed | lo | rest |
|---|---|---|---|---|---|---|
| slow_hot, gain | 0.026 dB, 0.074 dB | 0.00 | 0.68 | 0.00 | 0.31 | 0.01 |
| slow_hot, phase | 0.11 deg, 0.23 deg | 0.35 | 0.16 | 0.00 | 0.03 | 0.46 |
| fast_hot, gain | 0.007 dB, 0.015 dB | 0.25 | 0.24 | 0.01 | 0.04 | 0.47 |
| fast_hot, phase | 0.13 deg, 0.29 deg | 0.13 | 0.04 | 0.01 | 0.07 | 0.75 |

Because the sum holds, it also estimates the circuit with one group's mismatch removed. The
next table gives that estimate over the same 20 samples. A worst of 20 is a rough figure.

| corner | groups summed | gain mismatch worst / rms (dB) | phase error worst / rms (deg) |
|---|---|---|---|
| slow_hot | all five | 0.810 / 0.370 | 2.42 / 1.32 |
| slow_hot | without quad | 0.850 / 0.224 | 2.59 / 1.27 |
| slow_hot | without lo | 0.749 / 0.321 | 2.53 / 1.41 |
| slow_hot | without quad and lo | 0.126 / 0.051 | 2.57 / 1.36 |
| fast_hot | all five | 0.234 / 0.150 | 4.04 / 2.00 |
| fast_hot | without rest | 0.354 / 0.121 | 2.33 / 1.02 |
| fast_hot | without gm | 0.285 / 0.148 | 3.17 / 1.83 |

## 6. Which devices carry it

### 6.1 Gain mismatch at slow_hot: the quads, then the LO buffer pairs

Each deck's draws were printed (op-only copies, as in section 2), and the signed figures of a
group were fitted by least squares against sums and differences of its devices' areas.

The quad group's signed gain mismatch at slow_hot follows the total area of each channel's four
quad HBTs. It reads +1.15 dB per unit of (sum of the I quad's four areas minus the Q quad's),
with a residual of 0.024 dB rms against 0.341 dB rms over the 20 samples. The differences of
area inside a pair, or between the two pairs of a quad, enter the gain by at most 0.06 dB per
unit. They set the IF offset instead: the quad group's offset of a channel follows (XQ1 + XQ4)
- (XQ2 + XQ3), the devices that collect into IFP against those into IFN, at -45 mV per unit at
slow_hot and -18 mV per unit at fast_hot (correlation -1.00, residual 0.3-0.6 mV), and gives
6.5 and 7.9 mV of offset sigma at slow_hot (all-on 6.5 and 7.7 mV). With the kit's 10 % area
sigma per instance, that slope predicts 1.15 x 0.1 x sqrt(8) = 0.33 dB rms, as measured. A
channel's gain thus rises by about 0.46 dB for +10 % of area on all four of its quad devices,
roughly as area to the power 0.55. The IF common-mode loop holds each quad's DC current, so the
area most likely acts through the devices' behaviour at 79 GHz rather than through the bias.
Which part of the HBT's area scaling does it (junction capacitance, internal resistances, or
the current density in the pulses at the LO peaks) was not separated.

The LO buffer group gives 0.230 dB rms, and its worst sample (20, -0.884 dB) is the worst
single contribution at slow_hot. It follows the LO pair's areas: +0.47 dB per unit of (sum of
the I pair's two areas minus the Q pair's), and -3.5 dB times the difference between the
channels of (ln of the pair's area ratio) squared. The residual is 0.040 dB rms. In sample 20
the I pair's XQP has area 0.644 against 0.981 for XQN (a 3.6 sigma draw), which offsets the
pair by about Vt ln(0.66) = -14 mV at 125 C, and the I gain falls by 0.88 dB. Split once more
at slow_hot, the four LO pair HBTs alone (lo_q, 20 samples) give the LO buffer group's figures
within 0.011 dB rms (0.030 dB at most) and 0.03 deg rms, so the loads, input network and tails
of the buffers add nothing.

The transconductors add almost nothing to the gain mismatch (0.018 dB rms, worst 0.047 dB),
although the architecture expected them to carry it (its I/Q matching budget, R5). The
bleed pairs and the rest add 0.03 dB rms each.

### 6.2 Phase error at slow_hot: the cm_loop and the transconductors, through the bleed bias

The phase error at slow_hot is shared by the rest (1.01 deg rms, 46 %), the transconductors
(0.88 deg rms, 35 %) and the quads (0.60 deg rms, 16 %). For both the rest and the
transconductors, the signed phase error tracks the difference VGBI - VGBQ of the bleed gate
biases over the window, with a correlation of 1.00 in both groups (0.051 deg per mV for the
rest, 0.080 deg per mV for the transconductors). The transconductor group's phase error follows
the total area of each cell's 32 units, -1.20 deg per unit of (sum over the I cell minus the Q
cell), with a residual of 0.019 deg rms against 0.878 deg rms. The unit areas on the P and N
sides do not enter separately. Split once more, the 64 HBT units alone (gm_q, 20 samples) give
the group's phase error within 0.013 deg rms (0.026 deg at most) and its gain mismatch within
0.011 dB rms, so the emitter resistors and neutralization MIMs add nothing. Since VBG is set by
one replica, a cell with more unit area draws more current. The IF common-mode loop holds the
quad current, so the bleed pair of that channel takes the difference. Its gate bias moves by 11
mV rms between I and Q, and with it the tail's operating point and the phase of the RF current
at the quad emitters. In the rest group the same gate bias is moved by the cm_loop's own offset
(VGBI - VGBQ 20 mV rms), which section 6.3 checks at fast_hot.

### 6.3 Phase error at fast_hot: the cm_loops

At fast_hot the rest group carries 75 % of the summed mean squares of the phase error (1.99
deg rms, worst 3.39 deg in sample 3). Split once more, the two cm_loop cells alone (rest_cm)
give 1.97 deg rms and a worst of 3.48 deg, and differ from the whole rest group by 0.15 deg
rms (0.40 deg at most) sample by sample, so rf_match, bias, if_load and the tap MIMs add
almost nothing. Both track VGBI - VGBQ with a correlation of 1.00, at 0.10 deg per mV (VGBI -
VGBQ 20 mV rms). A fit of the cm_loop group's signed phase error against the I-minus-Q
differences of the cm_loop MOS threshold draws (delvto) gives about -0.31 deg per mV for the
level-shift followers XMSP/XMSR, -0.25 deg per mV for the input pair XM1/XM2, +0.17 deg per
mV for the follower sinks XMBP/XMBR and +0.10 deg per mV for the mirror XM3/XM4, leaving
0.83 deg rms of 1.97 unexplained (W, L and mobility draws were not fitted). The follower and
sink pairs are the smallest devices of the loop (w=5u l=0.5u), so their I-minus-Q threshold
differences are the largest (4.4 and 4.7 mV rms, against 2.9 mV for the input pair), and
they carry most of the fitted part (1.4 and 0.8 deg rms, against 0.7 for the input pair). The
loop's input offset shifts that channel's IF common-mode target, so the loop sets a different
bleed gate bias and a different split of the transconductor current between quad and bleed
pair in I and in Q. The tails then sit at different operating points, and the phase of the RF
current reaching each quad differs.

The transconductors give 0.85 deg rms at fast_hot (worst 1.96 deg), by the same route as at
slow_hot: -1.16 deg per unit of (sum of the I cell's unit areas minus the Q cell's), with a
residual of 0.048 deg rms, and phase against VGBI - VGBQ with a correlation of 1.00. The LO
buffers give 0.61 deg rms (worst 1.90 deg in sample 20, the sample with the 0.644 LO pair
device), the quads 0.45 deg rms and the bleed pairs 0.18 deg rms.

### 6.4 Gain mismatch at fast_hot

At fast_hot every group stays below 0.3 dB. The rest group (0.148 dB rms, all of it from the
cm_loops, 0.145 dB rms alone) and the transconductors (0.109 dB rms) lead, with the quads at
0.101 dB rms. The quads follow their channel's area sum here too, at only +0.35 dB per unit
against +1.15 dB per unit at slow_hot.


## 7. Conclusions

The gain mismatch at slow_hot comes from HBT area draws in the switching paths, not from the
transconductors. The quads carry 68 % of it (0.341 dB rms, worst 0.873 dB) and the LO buffer
pairs 31 % (0.230 dB rms, worst 0.884 dB); the transconductors, bleed pairs and the rest add
under 2 %. The stage 1 worst, sample 7 (0.79 dB), is the quads' -0.776 dB of an all-on -0.782
dB at 4 ns. A quad acts through the total area of its four devices, about +1.15 dB per unit
(0.33 dB rms from the kit's 10 % sigma); an LO pair acts through its own area imbalance,
quadratically, which gives rare large values (sample 20, 0.88 dB). Both must shrink to meet
0.4 dB: the sum without either group still reaches 0.85 or 0.75 dB in these 20 samples, and
without both 0.13 dB. The same many-unit remedy that the transconductors use (R5) would
average these draws, at a cost in LO load; it was not tried here.

The phase error at fast_hot comes from the IF common-mode loops. The two cm_loop cells alone
give 1.97 deg rms and carry 75 % of it; the stage 1 worst, sample 12 (3.92 deg at 6 ns), holds
-3.10 deg from the rest group (-3.37 deg from the cm_loops alone) and -0.90 deg from the
transconductors, of -3.94 deg all-on at 4 ns. The loop's input offset, mostly from the
threshold mismatch of its small level-shift followers and their sinks, moves the bleed gate
bias of one channel against the other (VGBI - VGBQ 20 mV rms), so the two tails run at
different currents and the RF current reaches the quads with different phase. The
transconductors add 0.85 deg rms by the same route: their total unit area sets each cell's
current, which the loop hands to the bleed pair. Without the rest group the sum reaches 2.33
deg worst and 1.02 deg rms in these samples, within the 3 deg limit.

The IF offsets come almost entirely from the quads (6.7 and 8.1 mV sigma at slow_hot alone, 6.5
and 7.7 mV all-on; 2.8 and 3.2 mV at fast_hot alone, 2.6 and 3.0 mV all-on), through the area
differences inside each quad. Every other group moves them by under 0.3 mV.

Runs that were not made: 6 ns runs of the groups (only the all-on samples 1, 2, 6, 7, 12 and
20 were run at 6 ns, the first two at each corner by signoff), tt and the cold corners, and
splits of the quads (one HBT kind, the area regression stands in) and of the rest group at
slow_hot. The mechanisms inside the quad and the cm_loop are read from fits of 20 samples
against the printed draws, not from separate runs.

All figures are of the commit d1f00ba, the stage 1 circuit. While these runs were made, main
moved on (to d563101): the IF load, bleed width, cm_loop mirror, tail and match coils and the
LO load MIM were retuned, the core was drawn and extracted, and the benches were shortened.
None of this was rerun here. The same routes are likely still there (quad and LO pair HBT
area, the cm_loop's offset acting on the bleed gate bias, the transconductor cell current),
but how much each one contributes will have changed. That was not checked.
