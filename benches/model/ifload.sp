Kazmix model bench: the IF network one core channel drives
* ==========================================================================
* ifload.sp    model block run: IF load impedance and noise
* ==========================================================================
* The loop is open here, with no bleed gates to drive, which leaves its sense divider's load
* unchanged. The quad current of the core run (i_q) sets the drop.

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref dc 100u
Xbias iref vbg vbg vbl vli vref erb vdd 0 bias
Rerb erb 0 25                            ; the replica's return as gm_return gives it, without the cells

* network
Iqp ifp 0 dc {i_q}
Iqn ifn 0 dc {i_q}
Iin ifn ifp dc 0 ac 1
Xifl ifp ifn vdd if_load
Xcm ifp ifn vref vgb vbl vdd 0 cm_loop
Xwp ifp 0 cparasitic c={c_if}
Xwn ifn 0 cparasitic c={c_if}
Rl ifp ifn 1k noisy=0
Cp ifp 0 100f
Cn ifn 0 100f

* ngspice has no .noise under KLU, which kazmix.toml sets
.option sparse

.control
ac dec 20 10meg 10g
let zif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata m_ifload.txt zif
noise v(ifp, ifn) iin lin 2 0.5g 1g 1
setplot noise1
wrdata m_ifload_noise.txt onoise_spectrum
.endc
.end
