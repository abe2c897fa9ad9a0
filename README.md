# Kazmix

Kazmix is a 76-81 GHz quadrature down-conversion mixer for automotive FMCW radar receivers,
a hard macro in IHP SG13G2 (npn13G2 HBTs, sg13_lv MOS, rppd and rsil resistors, MIM
capacitors). One 100 ohm differential RF input drives two Gilbert mixers, I and Q, from a
quadrature LO 0.5 GHz below the RF. It uses dynamic current bleeding: at the tail nodes of each
quad a cross-coupled PMOS pair with a centre-tapped tail coil supplies about half of the
transconductor current and cancels part of the coil's loss, so the quad carries half the
current (twice the IF load for the same 0.13 V drop) while the tail capacitance is tuned out.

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
 core = gm (I, Q) + quad (I, Q) + bleed (I, Q), to be drawn as mirror-image I and Q halves
```

## Results

RESULTS_TABLE

## Use

The main job, the conversion bench at the typical corner (prints the I and Q conversion gain,
the lower of the two, and the supply power):

    make sim

The tests: the sizing tables, the measurement code's tests and the whole sign-off, every bench
at every corner and the mismatch samples:

    make test

`make tables` rebuilds the sizing tables alone (build/tables/, doc/plots/npn13g2_ft.png).

## What it needs

- `signoff`, the project's sign-off tool (`signoff run signoff/kazmix.toml`). Only a last line
  of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list,
  signoff/pending, which CI prints.
- ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), GNU make.
- Python 3.11 with numpy, scikit-rf, matplotlib and pytest (`.ci/run` installs them).

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: rf_match, gm, quad, bleed, cm_loop, lo_buffer, if_load, bias; the levels above: core, kazmix |
| models/coil.sp | the lumped coils (Q = 10 at 79 GHz) |
| benches/ | plain ngspice decks, one a bench, and the fixture they share |
| kazmix/measure.py | figures from the benches' output (FFT tones, I/Q, S11, stability, noise estimate) |
| kazmix/tables.py | sizing tables from ngspice sweeps |
| signoff/ | the sign-off configuration, the locked limits' copy, the pending list |
| doc/ | design review table, design failures, plots |
| tests/ | tests of the measurement code |
