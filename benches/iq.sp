Kazmix iq bench: I/Q gain mismatch, phase error and IF DC offsets, one mismatch sample a run
* ==========================================================================
* iq.sp    I/Q mismatch and IF offsets of one sample
* ==========================================================================
* One coherent 2 ns window from 2.25 ns, read as in the conversion bench without its off-grid
* check. An inverted Q reads a phase error of 180 deg. The offsets are the IF differential DC
* level over the window, LO on.

* RF at -30 dBm, not -40
* Under mismatch each channel's IF offset (up to 12 mV) still drifts as the HBTs warm after
* the LO turns on (thermal time constant about 5 ns). The drift fit keeps a linear drift out
* of the tone, and the 3.2 times larger tone keeps what is left well under the 0.05 dB limit.
* It is still small-signal, under 0.1 dB of drop at -22 dBm.
.param f_rf=79g f_lo=78.5g p_rf=-30 rf_on=1 lo_on=1 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

.control
save rfp rfn ifip ifin ifqp ifqn xdut.vgbi xdut.vgbq
tran 0.5p 4.25n 0 0.5p
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
set wr_singlescale
set wr_vecnames
wrdata iq.txt rf ifi ifq vgbi vgbq
.endc
.end
