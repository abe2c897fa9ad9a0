* ==========================================================================
* gm_return.sp    transconductor emitter returns and the replica's
* ==========================================================================
* One VBG drives both transconductors, so a cell whose 32 units drew more area draws more
* current and has more Gm. A resistor under each cell's emitter resistors degenerates the
* cell's total DC current by 1 + 1.9, where the P and N sides' RF currents cancel, so the RF
* Gm is kept. The bias replica's emitter returns to both nodes, so VBG rises with them.
.subckt gm_return ECI ECQ ERB VSS

* cell returns
XRSI ECI VSS VSS rppd w=40u l=1.3u    ; 10 ohm: 80 mV at the cell's 8 mA; 0.2 mA/um
XRSQ ECQ VSS VSS rppd w=40u l=1.3u    ; matched to XRSI
XCSI ECI VSS cap_cmim w=26u l=26u     ; 1 pF: the cells' common-mode currents at the LO's harmonics stay off XRSI
XCSQ ECQ VSS cap_cmim w=26u l=26u     ; as XCSI

* replica return
* 0.12 mA into each node, 1.3 mV, the same for both; 50 ohm each keeps the nodes apart, so
* an I-Q difference of cell current still sees 8.3 ohm.
XRBI ERB ECI VSS rppd w=6u l=0.9u     ; 50 ohm: with XRBQ 25 ohm, the rest of the replica's 59 ohm unit resistor
XRBQ ERB ECQ VSS rppd w=6u l=0.9u     ; matched to XRBI
.ends gm_return
