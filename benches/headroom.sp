Kazmix headroom bench: bias and headroom of every stage, LO off and LO on
* ==========================================================================
* headroom.sp    bias and headroom of every stage
* ==========================================================================
* The quiescent point has LO and RF at zero amplitude, as the sources' DC is 0. The LO-on
* transient (RF -40 dBm) is read as means and, for Vce, maxima over one 2 ns window from
* 2.25 ns, in which the bleed gate bias must hold still. Each vector is one device or side,
* and kazmix.measure.headroom takes the worst.

* The LO runs at 75.5 GHz, the band's lowest, where the LO buffer swings most (5-6 % over 78.5
* GHz): the LO pair's Vce is highest there (worst 1.453 V, 1.441 V with the LO at 78.5 GHz).
.param f_rf=76g f_lo=75.5g p_rf=-40 rf_on=1 lo_on=1 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

.control
set wr_singlescale
set wr_vecnames
* ---- quiescent point
op

* quad base-collector voltage, LO net less IF net
let vbc_i1 = v(xdut.xtop.lip) - v(ifip)
let vbc_i2 = v(xdut.xtop.lin) - v(ifin)
let vbc_i3 = v(xdut.xtop.lip) - v(ifin)
let vbc_i4 = v(xdut.xtop.lin) - v(ifip)
let vbc_q1 = v(xdut.xtop.lqp) - v(ifqp)
let vbc_q2 = v(xdut.xtop.lqn) - v(ifqn)
let vbc_q3 = v(xdut.xtop.lqp) - v(ifqn)
let vbc_q4 = v(xdut.xtop.lqn) - v(ifqp)

* bias replica Vce
let vce_bias = v(xdut.xtop.xbias.cr) - v(xdut.xtop.xbias.er)

* transconductor unit Vce at DC
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let gmvce_ip$k = v(xdut.xtop.tip) - v(xdut.xtop.xcore.xgm_i_ep$k)
  let gmvce_in$k = v(xdut.xtop.tin) - v(xdut.xtop.xcore.xgm_i_en$k)
  let gmvce_qp$k = v(xdut.xtop.tqp) - v(xdut.xtop.xcore.xgm_q_ep$k)
  let gmvce_qn$k = v(xdut.xtop.tqn) - v(xdut.xtop.xcore.xgm_q_en$k)
end

* IF load drop, VDD less each IF net
let drop_ip = v(vdd) - v(ifip)
let drop_in = v(vdd) - v(ifin)
let drop_qp = v(vdd) - v(ifqp)
let drop_qn = v(vdd) - v(ifqn)

* bleed PMOS current over the transconductor side current
* The drawn PMOS extract finger by finger, so the bleed current comes from the balance at each
* tail, transconductor side current + tail coil current - the two quad emitters' current. The
* device's parameter comes in a variable, because ngspice reads '$k[ic]' as a selector of k.
set ic = ".qnpn13g2[ic]"
let gm_ip = 0
let gm_in = 0
let gm_qp = 0
let gm_qn = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let gm_ip = gm_ip + @q.xdut.xtop.xcore.xgm_i_xqp$k$ic
  let gm_in = gm_in + @q.xdut.xtop.xcore.xgm_i_xqn$k$ic
  let gm_qp = gm_qp + @q.xdut.xtop.xcore.xgm_q_xqp$k$ic
  let gm_qn = gm_qn + @q.xdut.xtop.xcore.xgm_q_xqn$k$ic
end
let qd_ip = @q.xdut.xtop.xcore.xquad_i_xq1.qnpn13g2[ic] + @q.xdut.xtop.xcore.xquad_i_xq1.qnpn13g2[ib] + @q.xdut.xtop.xcore.xquad_i_xq2.qnpn13g2[ic] + @q.xdut.xtop.xcore.xquad_i_xq2.qnpn13g2[ib]
let qd_in = @q.xdut.xtop.xcore.xquad_i_xq3.qnpn13g2[ic] + @q.xdut.xtop.xcore.xquad_i_xq3.qnpn13g2[ib] + @q.xdut.xtop.xcore.xquad_i_xq4.qnpn13g2[ic] + @q.xdut.xtop.xcore.xquad_i_xq4.qnpn13g2[ib]
let qd_qp = @q.xdut.xtop.xcore.xquad_q_xq1.qnpn13g2[ic] + @q.xdut.xtop.xcore.xquad_q_xq1.qnpn13g2[ib] + @q.xdut.xtop.xcore.xquad_q_xq2.qnpn13g2[ic] + @q.xdut.xtop.xcore.xquad_q_xq2.qnpn13g2[ib]
let qd_qn = @q.xdut.xtop.xcore.xquad_q_xq3.qnpn13g2[ic] + @q.xdut.xtop.xcore.xquad_q_xq3.qnpn13g2[ib] + @q.xdut.xtop.xcore.xquad_q_xq4.qnpn13g2[ic] + @q.xdut.xtop.xcore.xquad_q_xq4.qnpn13g2[ib]
let share_ip = (gm_ip + l.xdut.xtop.xtc_i.xw.l1#branch - qd_ip) / gm_ip
let share_in = (gm_in - l.xdut.xtop.xtc_i.xw.l2#branch - qd_in) / gm_in
let share_qp = (gm_qp + l.xdut.xtop.xtc_q.xw.l1#branch - qd_qp) / gm_qp
let share_qn = (gm_qn - l.xdut.xtop.xtc_q.xw.l2#branch - qd_qn) / gm_qn

* bleed PMOS Vsd less the quad Vbe, per side
let vsdvbe_ip = (v(vdd) - v(xdut.xtop.tip)) - (v(xdut.xtop.lip) - v(xdut.xtop.tip))
let vsdvbe_in = (v(vdd) - v(xdut.xtop.tin)) - (v(xdut.xtop.lin) - v(xdut.xtop.tin))
let vsdvbe_qp = (v(vdd) - v(xdut.xtop.tqp)) - (v(xdut.xtop.lqp) - v(xdut.xtop.tqp))
let vsdvbe_qn = (v(vdd) - v(xdut.xtop.tqn)) - (v(xdut.xtop.lqn) - v(xdut.xtop.tqn))

* LO buffer output DC below VDD
let lodrop_ip = v(vdd) - v(xdut.xtop.lip)
let lodrop_in = v(vdd) - v(xdut.xtop.lin)
let lodrop_qp = v(vdd) - v(xdut.xtop.lqp)
let lodrop_qn = v(vdd) - v(xdut.xtop.lqn)

wrdata hd_op.txt vbc_i1 vbc_i2 vbc_i3 vbc_i4 vbc_q1 vbc_q2 vbc_q3 vbc_q4 vce_bias gmvce_ip1 gmvce_ip2 gmvce_ip3 gmvce_ip4 gmvce_ip5 gmvce_ip6 gmvce_ip7 gmvce_ip8 gmvce_ip9 gmvce_ip10 gmvce_ip11 gmvce_ip12 gmvce_ip13 gmvce_ip14 gmvce_ip15 gmvce_ip16 gmvce_in1 gmvce_in2 gmvce_in3 gmvce_in4 gmvce_in5 gmvce_in6 gmvce_in7 gmvce_in8 gmvce_in9 gmvce_in10 gmvce_in11 gmvce_in12 gmvce_in13 gmvce_in14 gmvce_in15 gmvce_in16 gmvce_qp1 gmvce_qp2 gmvce_qp3 gmvce_qp4 gmvce_qp5 gmvce_qp6 gmvce_qp7 gmvce_qp8 gmvce_qp9 gmvce_qp10 gmvce_qp11 gmvce_qp12 gmvce_qp13 gmvce_qp14 gmvce_qp15 gmvce_qp16 gmvce_qn1 gmvce_qn2 gmvce_qn3 gmvce_qn4 gmvce_qn5 gmvce_qn6 gmvce_qn7 gmvce_qn8 gmvce_qn9 gmvce_qn10 gmvce_qn11 gmvce_qn12 gmvce_qn13 gmvce_qn14 gmvce_qn15 gmvce_qn16 drop_ip drop_in drop_qp drop_qn share_ip share_in share_qp share_qn vsdvbe_ip vsdvbe_in vsdvbe_qp vsdvbe_qn lodrop_ip lodrop_in lodrop_qp lodrop_qn
destroy all

* ---- LO on
save rfp rfn ifip ifin ifqp ifqn vdd xdut.vgbi xdut.vgbq xdut.xtop.lip xdut.xtop.lin xdut.xtop.lqp xdut.xtop.lqn xdut.xtop.tip xdut.xtop.tin xdut.xtop.tqp xdut.xtop.tqn xdut.xtop.xlo_i.tail xdut.xtop.xlo_q.tail xdut.xtop.xbias.cr xdut.xtop.xbias.er
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save xdut.xtop.xcore.xgm_i_ep$k xdut.xtop.xcore.xgm_i_en$k xdut.xtop.xcore.xgm_q_ep$k xdut.xtop.xcore.xgm_q_en$k
end
save iref xdut.vbg xdut.xtop.vbl xdut.xtop.vli xdut.xtop.vref
save xdut.xtop.xbias.xi xdut.xtop.xbias.x1 xdut.xtop.xbias.x2 xdut.xtop.xbias.x2c xdut.xtop.xbias.x3 xdut.xtop.xbias.vbp xdut.xtop.xbias.lb xdut.xtop.xbias.c xdut.xtop.xbias.n xdut.xtop.xbias.a xdut.xtop.xbias.bd
foreach ch i q
  save xdut.xtop.xcm_{$ch}.fp xdut.xtop.xcm_{$ch}.fn xdut.xtop.xcm_{$ch}.fr xdut.xtop.xcm_{$ch}.a xdut.xtop.xcm_{$ch}.b xdut.xtop.xcm_{$ch}.t xdut.xtop.xcm_{$ch}.d1 xdut.xtop.xcm_{$ch}.zs xdut.xtop.xcm_{$ch}.zd xdut.xtop.xcm_{$ch}.sg xdut.xtop.xcm_{$ch}.rg xdut.xtop.xcm_{$ch}.ss
  save xdut.xtop.xcore.xbleed_{$ch}_g1 xdut.xtop.xcore.xbleed_{$ch}_g2 xdut.xtop.xlo_{$ch}.vblf
end
tran 0.5p 4.25n 0 0.5p

* quad base-collector voltage
let vbc_i1 = v(xdut.xtop.lip) - v(ifip)
let vbc_i2 = v(xdut.xtop.lin) - v(ifin)
let vbc_i3 = v(xdut.xtop.lip) - v(ifin)
let vbc_i4 = v(xdut.xtop.lin) - v(ifip)
let vbc_q1 = v(xdut.xtop.lqp) - v(ifqp)
let vbc_q2 = v(xdut.xtop.lqn) - v(ifqn)
let vbc_q3 = v(xdut.xtop.lqp) - v(ifqn)
let vbc_q4 = v(xdut.xtop.lqn) - v(ifqp)

* Vce of every HBT
* 8 quad devices, 4 LO-pair devices, the bias replica and 64 transconductor units
let vce_qi1 = v(ifip) - v(xdut.xtop.tip)
let vce_qi2 = v(ifin) - v(xdut.xtop.tip)
let vce_qi3 = v(ifin) - v(xdut.xtop.tin)
let vce_qi4 = v(ifip) - v(xdut.xtop.tin)
let vce_qq1 = v(ifqp) - v(xdut.xtop.tqp)
let vce_qq2 = v(ifqn) - v(xdut.xtop.tqp)
let vce_qq3 = v(ifqn) - v(xdut.xtop.tqn)
let vce_qq4 = v(ifqp) - v(xdut.xtop.tqn)
let vce_loi1 = v(xdut.xtop.lip) - v(xdut.xtop.xlo_i.tail)
let vce_loi2 = v(xdut.xtop.lin) - v(xdut.xtop.xlo_i.tail)
let vce_loq1 = v(xdut.xtop.lqp) - v(xdut.xtop.xlo_q.tail)
let vce_loq2 = v(xdut.xtop.lqn) - v(xdut.xtop.xlo_q.tail)
let vce_bias = v(xdut.xtop.xbias.cr) - v(xdut.xtop.xbias.er)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let vce_gip$k = v(xdut.xtop.tip) - v(xdut.xtop.xcore.xgm_i_ep$k)
  let vce_gin$k = v(xdut.xtop.tin) - v(xdut.xtop.xcore.xgm_i_en$k)
  let vce_gqp$k = v(xdut.xtop.tqp) - v(xdut.xtop.xcore.xgm_q_ep$k)
  let vce_gqn$k = v(xdut.xtop.tqn) - v(xdut.xtop.xcore.xgm_q_en$k)
end

* IF load drop and LO buffer output DC
let drop_ip = v(vdd) - v(ifip)
let drop_in = v(vdd) - v(ifin)
let drop_qp = v(vdd) - v(ifqp)
let drop_qn = v(vdd) - v(ifqn)
let lodrop_ip = v(vdd) - v(xdut.xtop.lip)
let lodrop_in = v(vdd) - v(xdut.xtop.lin)
let lodrop_qp = v(vdd) - v(xdut.xtop.lqp)
let lodrop_qn = v(vdd) - v(xdut.xtop.lqn)

* bleed gate bias, to check it holds still
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
wrdata hd_tran.txt vgbi vgbq vbc_i1 vbc_i2 vbc_i3 vbc_i4 vbc_q1 vbc_q2 vbc_q3 vbc_q4 vce_qi1 vce_qi2 vce_qi3 vce_qi4 vce_qq1 vce_qq2 vce_qq3 vce_qq4 vce_loi1 vce_loi2 vce_loq1 vce_loq2 vce_bias vce_gip1 vce_gip2 vce_gip3 vce_gip4 vce_gip5 vce_gip6 vce_gip7 vce_gip8 vce_gip9 vce_gip10 vce_gip11 vce_gip12 vce_gip13 vce_gip14 vce_gip15 vce_gip16 vce_gin1 vce_gin2 vce_gin3 vce_gin4 vce_gin5 vce_gin6 vce_gin7 vce_gin8 vce_gin9 vce_gin10 vce_gin11 vce_gin12 vce_gin13 vce_gin14 vce_gin15 vce_gin16 vce_gqp1 vce_gqp2 vce_gqp3 vce_gqp4 vce_gqp5 vce_gqp6 vce_gqp7 vce_gqp8 vce_gqp9 vce_gqp10 vce_gqp11 vce_gqp12 vce_gqp13 vce_gqp14 vce_gqp15 vce_gqp16 vce_gqn1 vce_gqn2 vce_gqn3 vce_gqn4 vce_gqn5 vce_gqn6 vce_gqn7 vce_gqn8 vce_gqn9 vce_gqn10 vce_gqn11 vce_gqn12 vce_gqn13 vce_gqn14 vce_gqn15 vce_gqn16 drop_ip drop_in drop_qp drop_qn lodrop_ip lodrop_in lodrop_qp lodrop_qn

* lv MOS terminal voltages
* The kit's sg13_lv cards limit |Vgs|, |Vgd| and |Vds| to 1.6 V. Each device gives its gate
* (soa_NAME_g) and drain (soa_NAME_d) over its source; kazmix.measure.headroom takes |Vgs|,
* |Vds| and |Vgd| = |Vg - Vd| over the window. Every lv device of the circuit is here: the bias
* block's, each cm_loop's, each bleed pair (read by the extracted core's gate nets) and each
* LO buffer's tail. XMN2C is sg13_hv, whose limits are 3 V. The cards' VDB_MAX and VSB_MAX
* are not taken: the hv cards carry 1.6 V there too, with drains at 3 V. A device whose source
* is off its bulk also gives its gate over its bulk (soa_NAME_b), for the cards' VGB_MAX, which
* is printed and not judged (signoff/kazmix.toml, beside row mos_soa); for the others it is Vgs.
let soa_mnib_g = v(iref)
let soa_mnib_d = v(xdut.xtop.xbias.xi)
let soa_mnit_g = v(iref) - v(xdut.xtop.xbias.xi)
let soa_mnit_d = v(iref) - v(xdut.xtop.xbias.xi)
let soa_mnit_b = v(iref)
let soa_mn1b_g = v(iref)
let soa_mn1b_d = v(xdut.xtop.xbias.x1)
let soa_mn1t_g = v(iref) - v(xdut.xtop.xbias.x1)
let soa_mn1t_d = v(xdut.xtop.xbias.vbp) - v(xdut.xtop.xbias.x1)
let soa_mn1t_b = v(iref)
let soa_mn2b_g = v(iref)
let soa_mn2b_d = v(xdut.xtop.xbias.x2)
let soa_mn2t_g = v(iref) - v(xdut.xtop.xbias.x2)
let soa_mn2t_d = v(xdut.xtop.xbias.x2c) - v(xdut.xtop.xbias.x2)
let soa_mn2t_b = v(iref)
let soa_mn3b_g = v(iref)
let soa_mn3b_d = v(xdut.xtop.xbias.x3)
let soa_mn3t_g = v(iref) - v(xdut.xtop.xbias.x3)
let soa_mn3t_d = v(xdut.xtop.xbias.lb) - v(xdut.xtop.xbias.x3)
let soa_mn3t_b = v(iref)
let soa_mp0_g = v(xdut.xtop.xbias.vbp) - v(vdd)
let soa_mp0_d = v(xdut.xtop.xbias.vbp) - v(vdd)
let soa_mp1_g = v(xdut.xtop.xbias.vbp) - v(vdd)
let soa_mp1_d = v(xdut.xtop.vbl) - v(vdd)
let soa_mpo_g = v(xdut.xtop.xbias.vbp) - v(vdd)
let soa_mpo_d = v(xdut.vbg) - v(vdd)
let soa_mp3_g = v(xdut.xtop.xbias.vbp) - v(vdd)
let soa_mp3_d = v(xdut.xtop.vli) - v(vdd)
let soa_mnl_g = v(xdut.xtop.vbl)
let soa_mnl_d = v(xdut.xtop.vbl)
let soa_mc1_g = v(xdut.xtop.xbias.c) - v(vdd)
let soa_mc1_d = v(xdut.xtop.xbias.c) - v(vdd)
let soa_mc2_g = v(xdut.xtop.xbias.c) - v(vdd)
let soa_mc2_d = v(xdut.xtop.xbias.n) - v(vdd)
let soa_mc3_g = v(xdut.xtop.xbias.n)
let soa_mc3_d = v(xdut.xtop.xbias.n)
let soa_mc4_g = v(xdut.xtop.xbias.n)
let soa_mc4_d = v(xdut.vbg)
let soa_ma_g = v(xdut.xtop.xbias.lb) - v(xdut.xtop.xbias.a)
let soa_ma_d = v(xdut.xtop.xbias.lb) - v(xdut.xtop.xbias.a)
let soa_ma_b = v(xdut.xtop.xbias.lb) - v(vdd)
let soa_mb_g = v(xdut.xtop.xbias.lb) - v(xdut.xtop.vli)
let soa_mb_d = v(xdut.xtop.xbias.bd) - v(xdut.xtop.vli)
let soa_mb_b = v(xdut.xtop.xbias.lb) - v(vdd)
let soa_mbd_g = v(xdut.xtop.xbias.bd)
let soa_mbd_d = v(xdut.xtop.xbias.bd)
wrdata hd_soa_bias.txt soa_mnib_g soa_mnib_d soa_mnit_g soa_mnit_d soa_mnit_b soa_mn1b_g soa_mn1b_d soa_mn1t_g soa_mn1t_d soa_mn1t_b soa_mn2b_g soa_mn2b_d soa_mn2t_g soa_mn2t_d soa_mn2t_b soa_mn3b_g soa_mn3b_d soa_mn3t_g soa_mn3t_d soa_mn3t_b soa_mp0_g soa_mp0_d soa_mp1_g soa_mp1_d soa_mpo_g soa_mpo_d soa_mp3_g soa_mp3_d soa_mnl_g soa_mnl_d soa_mc1_g soa_mc1_d soa_mc2_g soa_mc2_d soa_mc3_g soa_mc3_d soa_mc4_g soa_mc4_d soa_ma_g soa_ma_d soa_ma_b soa_mb_g soa_mb_d soa_mb_b soa_mbd_g soa_mbd_d
foreach ch i q
  * cm_loop
  let soa_msp_g = v(if{$ch}p) - v(xdut.xtop.xcm_{$ch}.fp)
  let soa_msp_d = v(vdd) - v(xdut.xtop.xcm_{$ch}.fp)
  let soa_msp_b = v(if{$ch}p)
  let soa_msn_g = v(if{$ch}n) - v(xdut.xtop.xcm_{$ch}.fn)
  let soa_msn_d = v(vdd) - v(xdut.xtop.xcm_{$ch}.fn)
  let soa_msn_b = v(if{$ch}n)
  let soa_mr_g = v(xdut.xtop.vref) - v(xdut.xtop.xcm_{$ch}.fr)
  let soa_mr_d = v(vdd) - v(xdut.xtop.xcm_{$ch}.fr)
  let soa_mr_b = v(xdut.xtop.vref)
  let soa_m1_g = v(xdut.xtop.xcm_{$ch}.a) - v(xdut.xtop.xcm_{$ch}.t)
  let soa_m1_d = v(xdut.xtop.xcm_{$ch}.d1) - v(xdut.xtop.xcm_{$ch}.t)
  let soa_m1_b = v(xdut.xtop.xcm_{$ch}.a)
  let soa_m2_g = v(xdut.xtop.xcm_{$ch}.b) - v(xdut.xtop.xcm_{$ch}.t)
  let soa_m2_d = v(xdut.vgb{$ch}) - v(xdut.xtop.xcm_{$ch}.t)
  let soa_m2_b = v(xdut.xtop.xcm_{$ch}.b)
  let soa_mt_g = v(xdut.xtop.vbl)
  let soa_mt_d = v(xdut.xtop.xcm_{$ch}.t)
  let soa_m3_g = v(xdut.xtop.xcm_{$ch}.d1) - v(vdd)
  let soa_m3_d = v(xdut.xtop.xcm_{$ch}.d1) - v(vdd)
  let soa_m4_g = v(xdut.xtop.xcm_{$ch}.d1) - v(vdd)
  let soa_m4_d = v(xdut.vgb{$ch}) - v(vdd)
  let soa_s1_g = v(xdut.xtop.xcm_{$ch}.sg) - v(xdut.xtop.xcm_{$ch}.ss)
  let soa_s1_d = v(xdut.xtop.xcm_{$ch}.zs) - v(xdut.xtop.xcm_{$ch}.ss)
  let soa_s1_b = v(xdut.xtop.xcm_{$ch}.sg)
  let soa_s2_g = v(xdut.xtop.xcm_{$ch}.rg) - v(xdut.xtop.xcm_{$ch}.ss)
  let soa_s2_d = v(xdut.xtop.xcm_{$ch}.zd) - v(xdut.xtop.xcm_{$ch}.ss)
  let soa_s2_b = v(xdut.xtop.xcm_{$ch}.rg)
  let soa_st_g = v(xdut.xtop.vbl)
  let soa_st_d = v(xdut.xtop.xcm_{$ch}.ss)
  let soa_s3_g = v(xdut.xtop.xcm_{$ch}.zd) - v(vdd)
  let soa_s3_d = v(xdut.xtop.xcm_{$ch}.zd) - v(vdd)
  let soa_s4_g = v(xdut.xtop.xcm_{$ch}.zd) - v(vdd)
  let soa_s4_d = v(xdut.xtop.xcm_{$ch}.zs) - v(vdd)
  let soa_ia_g = v(xdut.xtop.xcm_{$ch}.zs) - v(vdd)
  let soa_ia_d = v(xdut.vgb{$ch}) - v(vdd)
  let soa_ib_g = v(xdut.xtop.xcm_{$ch}.zd) - v(vdd)
  let soa_ib_d = v(xdut.xtop.xcm_{$ch}.d1) - v(vdd)
  * bleed pair
  let soa_bp_g = v(xdut.xtop.xcore.xbleed_{$ch}_g1) - v(vdd)
  let soa_bp_d = v(xdut.xtop.t{$ch}p) - v(vdd)
  let soa_bn_g = v(xdut.xtop.xcore.xbleed_{$ch}_g2) - v(vdd)
  let soa_bn_d = v(xdut.xtop.t{$ch}n) - v(vdd)
  * LO buffer tail
  let soa_lt_g = v(xdut.xtop.xlo_{$ch}.vblf)
  let soa_lt_d = v(xdut.xtop.xlo_{$ch}.tail)
  wrdata hd_soa_{$ch}.txt soa_msp_g soa_msp_d soa_msp_b soa_msn_g soa_msn_d soa_msn_b soa_mr_g soa_mr_d soa_mr_b soa_m1_g soa_m1_d soa_m1_b soa_m2_g soa_m2_d soa_m2_b soa_mt_g soa_mt_d soa_m3_g soa_m3_d soa_m4_g soa_m4_d soa_s1_g soa_s1_d soa_s1_b soa_s2_g soa_s2_d soa_s2_b soa_st_g soa_st_d soa_s3_g soa_s3_d soa_s4_g soa_s4_d soa_ia_g soa_ia_d soa_ib_g soa_ib_d soa_bp_g soa_bp_d soa_bn_g soa_bn_d soa_lt_g soa_lt_d
end
.endc
.end
