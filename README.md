# Kazmix

Kazmix is a 76-81 GHz quadrature down-conversion mixer for automotive FMCW radar receivers, a
hard macro in IHP SG13G2 (npn13G2 HBTs, sg13_lv MOS, rppd and rsil resistors, MIM capacitors).
One 100 ohm differential RF input drives two Gilbert mixers, I and Q, from a quadrature LO 0.5
GHz below the RF. It uses dynamic current bleeding: at the tail nodes of each quad a
cross-coupled PMOS pair with a centre-tapped tail coil supplies about three quarters of the
transconductor current (0.74-0.75 measured; the stretch row asks 0.4-0.6) and cancels part of
the coil's loss, so the quad carries a quarter of it (1.0 of 4 mA a side) and the IF load can be 124 ohm for a 0.126 V drop, while the tail
capacitance is tuned out. Because the IF common-mode loop's offset sets each channel's quad
current and with it its gain, the loop's fast amplifier is trimmed by a slow offset servo, and
each transconductor's emitter resistors return to ground through a resistor of their own, which
degenerates the cell's DC current (gm_return). The core (both transconductors, quads and bleed
pairs) is drawn in KLayout as mirror-image I and Q halves and signed off extracted.

```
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
 gm (I), gm (Q) emitter returns ECI, ECQ ─► gm_return (10 ohm each) ◄─ ERB (bias replica)
 core = gm (I, Q) + quad (I, Q) + bleed (I, Q), drawn as mirror-image I and Q halves
```

## Results

From the clean-clone CI run of commit cccdd7b (`make test`: `signoff run signoff/core.toml`,
then `signoff run signoff/kazmix.toml`; build/signoff/*/spec/table.md), alone on the machine. CI
(`make test`, then `make plots`) took 2,270 s on 8 cores and exited 0. Its run folders' spans
(each folder's first to last file write) sum to 11,315 CPU-seconds of simulation, over the
11,000 of the budget (signoff/pending, ci_cpu_budget; 12,035 in the CI run of 2fffd8b, whose
figures are the same): the spec runs 9,754 (kazmix 9,430: iq 4,816, model 1,537, band 877,
headroom 524, compression 507, conversion 396, noise 333, s11 274, kick 95, cmloop 36, bleed 20,
biasloop 15, coil 0; core 324) and the faults' reruns 1,561 (q_lo_crossed 1,508,
cm_sense_swapped 37, vbg_cap_on_mirror 15). Every whole-circuit figure comes from ngspice with
the core extracted from its layout (Magic, capacitance only) and the other blocks (rf_match,
lo_buffer, bias, gm_return, cm_loop, if_load) as schematics; signoff's status column calls that
"on the schematic" because those blocks are not drawn. The model rows compare kazmix/model.py,
built from block simulations at each corner (each band point with its own LO, 0.5 GHz below it),
with the whole circuit's conversion run, from which the model also takes its I/Q relation.
Corners: tt 2.0 V 27 C; slow_cold and slow_hot ss/wcs 1.9 V at -40 and 125 C; fast_cold and
fast_hot ff/bcs 2.1 V. The I/Q rows take the worst of 20 mismatch samples at each corner. Rows
missed here are in signoff/pending with their reasons; the last row, mos_soa, is the project's
own. The three planted faults of kazmix.toml were caught (cm_sense_swapped by cm_loop_pm,
q_lo_crossed by chirp_range, vbg_cap_on_mirror by bias_loop_pm). The core: 179.8 x 56.8 um, zero
DRC errors, LVS match, its own row met and its layout fault caught (SIGNOFF PASS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of the extracted core at 79 GHz, IF over v(BP) - v(BN), lower of I and Q | at least 3 | 4.5791 | dB | slow_hot | 4.5791 | 11.433 | met |

The whole circuit (SIGNOFF OPEN: every failure is on the pending list):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit down-converts 79 GHz to 0.5 GHz: lower of I and Q conversion gain, typical corner | at least 3 | 8.0931 | dB | tt | 8.0931 | 8.0931 | met on the schematic |
| Conversion gain at 79 GHz, lower of I and Q, extracted core, every corner | at least 3 | 4.1722 | dB | slow_hot | 4.1722 | 10.964 | met on the schematic |
| Gain spread over RF at 76, 79 and 81 GHz, both channels | at most 2 | 1.3494 | dB | fast_cold | 0.5886 | 1.3494 | met on the schematic |
| I/Q gain mismatch at 79 GHz, worst mismatch sample | at most 0.4 | 0.34803 | dB | slow_cold sample 20 | 0.00017432 | 0.34803 | met on the schematic |
| I/Q phase error from 90 degrees at 79 GHz, worst mismatch sample (an inverted Q reads 180) | at most 3 | 4.9147 | deg | fast_cold sample 10 | 0.033744 | 4.9147 | missed on the schematic |
| Untrimmed IF DC offset of the I channel with the LO on, sigma over mismatch | at most 12 | 5.0956 | mV | slow_hot, sigma of 20 samples | 3.017 | 5.0956 | met on the schematic |
| Untrimmed IF DC offset of the Q channel with the LO on, sigma over mismatch | at most 12 | 5.4529 | mV | slow_hot, sigma of 20 samples | 3.5455 | 5.4529 | met on the schematic |
| Gain drop at -22 dBm RF input against small signal, 79 GHz, worse channel | at most 1 | 0.12704 | dB | fast_cold | 0.043774 | 0.12704 | met on the schematic |
| Input S11, highest from 76 to 81 GHz, 100 ohm differential: quiescent sweep and LO-on transients, extracted core | at most -7 | -8.2425 | dB | slow_hot | -11.343 | -8.2425 | met on the schematic |
| Supply power with the LO on, typical corner | at most 75 | 71.99 | mW | tt | 71.99 | 71.99 | met on the schematic |
| Double-sideband noise figure at 79 GHz, estimated from .noise with a switching factor | at most 18 | 12.522 | dB | slow_hot | 8.3321 | 12.522 | met on the schematic (stretch) |
| Highest DC base-collector voltage of any quad HBT, LO off and LO on (reverse bias is below 0) | at most 0 | -0.071216 | V | slow_cold | -0.094009 | -0.071216 | met on the schematic |
| Highest collector-emitter voltage of any HBT, over a transient with the LO on | at most 1.5 | 1.4527 | V | fast_cold | 1.3125 | 1.4527 | met on the schematic |
| Lowest transconductor collector-emitter voltage at DC, at 1.9 V and -40 C | at least 0.6 | 0.68201 | V | slow_cold temp=-40 vdd=1.9 | 0.68201 | 0.73015 | met on the schematic |
| Largest DC drop across an IF load resistor, LO off and LO on | at most 0.15 | 0.13945 | V | slow_hot | 0.11364 | 0.13945 | met on the schematic |
| Quality factor of every lumped coil at 79 GHz | at least 9.8, at most 10.2 | 10 |  | tt | 10 | 10 | met |
| Share of the transconductor current that the bleed PMOS pair supplies (about half) | at least 0.4, at most 0.6 | 0.75145 |  | fast_hot | 0.73758 | 0.75145 | missed on the schematic (stretch) |
| Bleed PMOS source-drain voltage less the quad Vbe (about 0.2 V) | at least 0.1, at most 0.3 | 0.20996 | V | slow_hot | 0.20356 | 0.20996 | met on the schematic (stretch) |
| LO buffer output DC level below VDD (about 0.2 V) | at least 0.1, at most 0.3 | 0.21116 | V | slow_hot | 0.20356 | 0.21116 | met on the schematic (stretch) |
| Tail ringing 1.0 to 1.5 ns after a kick over the first 0.5 ns, LO and RF off; worse of differential and common-mode kicks | at most 0.1 | 0.00082392 |  | slow_cold | 0.00020592 | 0.00082392 | met on the schematic |
| Lowest real part of the differential admittance of a bleed pair with its tail coil and no quad, 10 to 300 GHz | at least 0 | 1.698 | mS | fast_cold | 1.698 | 4.4163 | met on the schematic |
| Phase margin of the IF common-mode loop | at least 45 | 51.645 | deg | slow_cold | 51.645 | 75.796 | met on the schematic |
| Phase margin of the transconductor bias loop that drives VBG | at least 45 | 82.608 | deg | fast_hot | 82.608 | 89.6 | met on the schematic |
| Model conversion gain at 79 GHz against the transistors, same corner, absolute error | at most 0.5 | 0.14949 | dB | fast_hot | 0.025715 | 0.14949 | met on the schematic |
| Range error of a point target found by the model from a 4 GHz chirp, R = T c f_b / (2B) | at most 0.0375 | 0.0031849 | m | fast_cold | 0.0017723 | 0.0031849 | met on the schematic |
| Image rejection that the model derives from the I/Q gain and phase imbalance | no limit | 79.835 | dB | tt | 71.058 | 80.908 | measured on the schematic (stretch) |
| Highest \|Vgs\|, \|Vgd\| or \|Vds\| of any lv MOS, over the headroom bench's LO-on transient | at most 1.6 | 1.5191 | V | fast_cold | 1.1806 | 1.5191 | met on the schematic |

## Use

The main job, the conversion bench at the typical corner (prints the I and Q conversion gain,
the lower of the two, and the supply power):

    make sim

The model bench at one corner (block runs, the model, the whole circuit's conversion run and
the chirp; prints model.gain_error_db, model.range_error_m, model.irr_db and the model's other
figures):

    signoff sim signoff/kazmix.toml model --corner tt

The tests: the sizing tables, the measurement code's tests, the core layout, and the whole
sign-off of both configurations (signoff/core.toml: DRC, LVS and the core's own gain row;
signoff/kazmix.toml: every bench at every corner and the mismatch samples, on the extracted
core):

    make test

`make tables` rebuilds the sizing tables alone (build/tables/, doc/plots/npn13g2_ft.png);
`make layout` draws build/gds/core.gds; `make layout-png` also redraws doc/plots/core_layout.png;
`make plots` draws the datasheet's curves (doc/plots/) from the last sign-off run in
build/signoff/kazmix, writes the S11 Touchstone files to build/plots/, and prints the model's
difference from the band bench at each corner and the image rejection at the worst iq sample
(CI runs it after `make test`).

The datasheet is doc/datasheet.rst: pins, operating conditions, the electrical characteristics
from the CI run, typical curves, the model's equations and agreement, the layout and the open
items.

## What it needs

- `signoff`, the project's sign-off tool (`signoff run signoff/kazmix.toml`). Only a last line
  of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list,
  signoff/pending, which CI prints.
- ngspice (45), KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default
  /opt/pdk), GNU make.
- Python 3.11 with numpy, scikit-rf, matplotlib and pytest (`.ci/run` installs them).

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: rf_match, gm, quad, bleed, gm_return, cm_loop, lo_buffer, if_load, bias; the levels above: core, kazmix |
| layout/core.py | the core's layout: a KLayout script with the kit's PCells |
| models/coil.sp | the lumped coils (Q = 10 at 79 GHz) |
| benches/ | plain ngspice decks, one a bench, and the fixture they share; benches/model/ the model bench's block decks |
| kazmix/measure.py | figures from the benches' output (FFT tones, I/Q, S11, stability, noise estimate) |
| kazmix/model.py | the behavioural model: gain against frequency, compression, I/Q, offset, noise estimate, the chirp |
| kazmix/model_bench.py | the model bench: block runs (benches/model/), the model, the whole circuit's conversion run |
| kazmix/plots.py | the datasheet's curves from a sign-off run |
| kazmix/tables.py | sizing tables from ngspice sweeps |
| signoff/ | the sign-off configurations (kazmix.toml, core.toml), the locked limits' copy, the pending list |
| doc/ | datasheet, design review table, design failures, plots |
| runs/ | recorded runs outside CI: the I/Q attributions by block and by device group, the I/Q and bleed share attempts, both I/Q rows under a size-scaled HBT mismatch |
| tests/ | tests of the measurement code, the model and the plots; tests/faults/ holds the planted faults |
