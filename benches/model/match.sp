Kazmix model bench: the input match as a differential two-port
* ==========================================================================
* match.sp    model block run: match Z-parameters and noise
* ==========================================================================
* Port 1 is RFP - RFN, port 2 BP - BN. The noise copy's source and its load, the core's input
* at 79 GHz, are noiseless, so the noise is the match's own.

Vbg vbg 0 dc 0.9

* Z11, Z21
I1 r1n r1p dc 0 ac 1
X1 r1p r1n b1p b1n vbg 0 rf_match

* Z12, Z22
I2 b2n b2p dc 0 ac 1
X2 r2p r2n b2p b2n vbg 0 rf_match

* noise
Vns s3 0 dc 0 ac 1
Rsp s3 r3p 50 noisy=0
Rsn 0 r3n 50 noisy=0
X3 r3p r3n b3p b3n vbg 0 rf_match
Cip b3p 0 {c_in}
Cin b3n 0 {c_in}
Rip b3p 0 {1/g_in} noisy=0
Rin b3n 0 {1/g_in} noisy=0

* ngspice has no .noise under KLU, which kazmix.toml sets
.option sparse

.control
ac lin 81 70g 90g
let z11 = v(r1p) - v(r1n)
let z21 = v(b1p) - v(b1n)
let z12 = v(r2p) - v(r2n)
let z22 = v(b2p) - v(b2n)
set wr_singlescale
set wr_vecnames
wrdata m_match.txt z11 z21 z12 z22
noise v(b3p, b3n) vns lin 2 79g 79.5g 1
setplot noise1
wrdata m_match_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
