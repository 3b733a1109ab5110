.subckt prescaler vdd vss ck mc out

* CLOCK INPUT
XMip ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ; aux-load contract
XMin ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ; aux-load contract
XMcp clk ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ; eight clock gates, edges near 50 ps
XMcn clk ckb vss vss sg13_lv_nmos w=2u l=0.13u ; eight clock gates, edges near 50 ps
Cckb ckb vss 2f ; wire
Cclk clk vss 4f ; wire

* MODULUS INPUT
XMmp mcb mc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; mc is slow, settles a full cycle ahead
XMmn mcb mc vss vss sg13_lv_nmos w=0.3u l=0.13u ; mc is slow, settles a full cycle ahead
Cmcb mcb vss 1f ; wire

* FIRST FLIP-FLOP, D1 = NOR(out, q2 & mc)
* mc is sampled on the clock edge that leaves state q1 q2 = 01, two ring cycles after out rises.
XM1p1 x1 q1b vdd vdd sg13_lv_pmos w=2u l=0.13u ; in series with the clock device
XM1p2 x1m q2b vdd vdd sg13_lv_pmos w=2u l=0.13u ; stack of three with mcb and clk
XM1p3 x1 mcb x1m vdd sg13_lv_pmos w=2u l=0.13u ; stack of three with q2b and clk
XM1p4 a1 clk x1 vdd sg13_lv_pmos w=2u l=0.13u ; in series with the logic
XM1n1 a1 q1b y1 vss sg13_lv_nmos w=1u l=0.13u ; stack of two, half the PMOS width
XM1n2 y1 q2b vss vss sg13_lv_nmos w=1u l=0.13u ; stack of two, half the PMOS width
XM1n3 y1 mcb vss vss sg13_lv_nmos w=1u l=0.13u ; stack of two, half the PMOS width
XM1p5 b1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge has half a cycle
XM1n4 b1 a1 z1 vss sg13_lv_nmos w=2u l=0.13u ; discharges b1 fast to keep the q1b dip under 0.2 V
XM1n5 z1 clk vss vss sg13_lv_nmos w=2u l=0.13u ; discharges b1 fast to keep the q1b dip under 0.2 V
* The keepers hold b1 and b2 high while the clock stands still, which the operating point at ff needs to converge.
XM1k b1 q1b vdd vdd sg13_lv_pmos w=0.15u l=1u ; weak, loses to the evaluate stack by 100 to 1
XM1p6 q1b b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; restores q1b after the dip
XM1n6 q1b clk w1 vss sg13_lv_nmos w=1u l=0.13u ; falling q1b is the edge that clocks the counter
XM1n7 w1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ; falling q1b is the edge that clocks the counter
Cq1b q1b vss 1f ; wire

* SECOND FLIP-FLOP, D2 = out
XM2p1 x2 out vdd vdd sg13_lv_pmos w=2u l=0.13u ; stack of two with clk
XM2p2 a2 clk x2 vdd sg13_lv_pmos w=2u l=0.13u ; stack of two with out
XM2n1 a2 out vss vss sg13_lv_nmos w=0.5u l=0.13u ; single device, light load on out
XM2p3 b2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge has half a cycle
XM2n2 b2 a2 z2 vss sg13_lv_nmos w=2u l=0.13u ; discharges b2 well before stage three settles
XM2n3 z2 clk vss vss sg13_lv_nmos w=2u l=0.13u ; discharges b2 well before stage three settles
XM2k b2 q2b vdd vdd sg13_lv_pmos w=0.15u l=1u ; weak, loses to the evaluate stack by 100 to 1
XM2p4 q2b b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives two gates of the first flip-flop
XM2n4 q2b clk w2 vss sg13_lv_nmos w=0.5u l=0.13u ; drives two gates of the first flip-flop
XM2n5 w2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives two gates of the first flip-flop
Cq2b q2b vss 1f ; wire

* OUTPUT
XMqp out q1b vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives two counter clock pins and the second flip-flop
XMqn out q1b vss vss sg13_lv_nmos w=1u l=0.13u ; drives two counter clock pins and the second flip-flop
.ends prescaler
