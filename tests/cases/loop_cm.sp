* ==========================================================================
* loop_cm.sp    two known loops behind the cmloop deck's injections
* ==========================================================================
* As loop_bias.sp, one loop a channel: I with its buffer pole at 1 GHz, Q at 0.4 GHz, so a
* reader that swaps the channels reads each the other's margin.
.param GM=10m RO=20k RL=20k CO=0.5p CL=1.5p
Ebi a1i 0 vgbi 0 1
Rbi a1i ai 1k
Cbi ai 0 {1 / (2 * 3.141592653589793 * 1k * 1g)}
G1i vgbi_o 0 ai 0 {GM}
Roi vgbi_o 0 {RO}
Coi vgbi_o 0 {CO}
Rli vgbi 0 {RL}
Cli vgbi 0 {CL}
Ebq a1q 0 vgbq 0 1
Rbq a1q aq 1k
Cbq aq 0 {1 / (2 * 3.141592653589793 * 1k * 0.4g)}
G1q vgbq_o 0 aq 0 {GM}
Roq vgbq_o 0 {RO}
Coq vgbq_o 0 {CO}
Rlq vgbq 0 {RL}
Clq vgbq 0 {CL}
