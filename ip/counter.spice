.subckt counter vdd vss ck s1 s0 mc div

* MODULO-3 STATE
* The sequence runs 01, 10, 00 (q1 q0). The unused state 11 falls into 10 on the next clock, so no reset is needed.
Xnext d0 div q1 vdd vss sg13g2_nor2_1
Xff0 div q0n ck d0 vdd vdd vss sg13g2_dfrbp_1
Xff1 q1 q1n ck div vdd vdd vss sg13g2_dfrbp_1
Cd0 d0 vss 2f ; wire
Cq0 div vss 3f ; wire
Cq1 q1 vss 2f ; wire

* SWALLOW SELECT
* mc is high in state 01 when S is at least 1 and in state 10 when S is 2.
Xany sany s1 s0 vdd vss sg13g2_or2_1
Xswallow mcn div sany q1 s1 vdd vss sg13g2_a22oi_1
Xmc mc mcn vdd vss sg13g2_inv_1
Csany sany vss 2f ; wire
Cmcn mcn vss 2f ; wire
.ends counter
