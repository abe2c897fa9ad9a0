* kazmix: the whole 76-81 GHz quadrature down-conversion mixer (architecture, Top-level ports).
*
* Ports: RFP RFN            RF input, 100 ohm differential, AC-coupled inside (no DC current)
*        LOIP LOIN LOQP LOQN LO inputs, 100 ohm differential each, AC-coupled inside
*        IFIP IFIN IFQP IFQN IF outputs into 1 kohm differential and 100 fF a side, DC VDD - 0.13 V
*        IREF               bench reference current, 100 uA into the pin, about 0.9 V
*        VDD VSS            1.9 to 2.1 V; one ground
*
* kazmix_open is the same circuit with each IF common-mode loop open between the cm_loop's
* output (VGBI_O, VGBQ_O) and the bleed gates (VGBI, VGBQ): kazmix joins them. Only the
* cmloop bench uses it, to inject there (double injection, no ideal element in the circuit).

.subckt kazmix RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IREF VDD VSS
Xtop RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IREF VGBI VGBI VGBQ VGBQ VDD VSS kazmix_open
.ends kazmix

.subckt kazmix_open RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IREF VGBI_O VGBI VGBQ_O VGBQ VDD VSS
* bias: VBG (transconductor bases), VBL (NMOS tails), VLI (LO input DC), VREF (IF target)
Xbias  IREF VBG VBL VLI VREF VDD VSS bias
* input match onto both transconductors' bases
Xmatch RFP RFN BP BN VBG VSS rf_match
* LO buffers, I and Q
Xlo_i  LOIP LOIN LIP LIN VLI VBL VDD VSS lo_buffer
Xlo_q  LOQP LOQN LQP LQN VLI VBL VDD VSS lo_buffer
* the drawn core: transconductors, quads and bleed pairs
Xcore  BP BN LIP LIN LQP LQN IFIP IFIN IFQP IFQN TIP TIN TQP TQN VGBI VGBQ VDD VSS core
* tail coils (R2): 34 pH a half, k = 0.5: differential resonance with all the tail capacitance
* at 79 GHz; the 2.4 pF tap MIM puts the common mode near 2 f_LO (159-163 GHz at tt). k = 0.5,
* not the plan's 0.6: the common-mode tail capacitance is about 20 % below the differential one
* (the bleed pair's Miller effect acts differentially only), and with k = 0.6 no tap brings the
* common mode below 178 GHz.
Xtc_i  TIP TIN TCI coil_ct l=34p k=0.5
Xtap_i TCI VSS cap_cmim w=40u l=40u
Xtc_q  TQP TQN TCQ coil_ct l=34p k=0.5
Xtap_q TCQ VSS cap_cmim w=40u l=40u
* IF loads and the IF common-mode loops (R1)
Xifl_i IFIP IFIN VDD if_load
Xifl_q IFQP IFQN VDD if_load
Xcm_i  IFIP IFIN VREF VGBI_O VBL VDD VSS cm_loop
Xcm_q  IFQP IFQN VREF VGBQ_O VBL VDD VSS cm_loop
* Estimated top-level wiring, replaced when the top is drawn: LO buffer to core (about 40 um
* of Metal5 a net, 0.15 fF/um), IF core to load (about 50 um, 0.1 fF/um).
Xwli_p LIP VSS cparasitic c=6f
Xwli_n LIN VSS cparasitic c=6f
Xwlq_p LQP VSS cparasitic c=6f
Xwlq_n LQN VSS cparasitic c=6f
Xwii_p IFIP VSS cparasitic c=5f
Xwii_n IFIN VSS cparasitic c=5f
Xwiq_p IFQP VSS cparasitic c=5f
Xwiq_n IFQN VSS cparasitic c=5f
.ends kazmix_open
