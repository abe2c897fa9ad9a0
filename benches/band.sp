Kazmix band bench: conversion gain at 76, 79 and 81 GHz (LO 75.5, 78.5, 80.5 GHz)
* ==========================================================================
* band.sp    conversion gain at the band's edges and centre
* ==========================================================================
* Three LO-on transients, IF 0.5 GHz each, of one coherent 2 ns window from 2.25 ns, read as in
* the conversion bench without its off-grid check.

.param f_rf=76g f_lo=75.5g p_rf=-40 rf_on=1 lo_on=1 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

.control
set wr_singlescale
set wr_vecnames

* 76 GHz
save rfp rfn ifip ifin ifqp ifqn xdut.vgbi xdut.vgbq
tran 0.5p 4.25n 0 0.5p
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
wrdata band76.txt rf ifi ifq vgbi vgbq
destroy all

* 79 GHz
alterparam f_rf = 79e9
alterparam f_lo = 78.5e9
reset
save rfp rfn ifip ifin ifqp ifqn xdut.vgbi xdut.vgbq
tran 0.5p 4.25n 0 0.5p
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
wrdata band79.txt rf ifi ifq vgbi vgbq
destroy all

* 81 GHz
alterparam f_rf = 81e9
alterparam f_lo = 80.5e9
reset
save rfp rfn ifip ifin ifqp ifqn xdut.vgbi xdut.vgbq
tran 0.5p 4.25n 0 0.5p
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
wrdata band81.txt rf ifi ifq vgbi vgbq
destroy all
.endc
.end
