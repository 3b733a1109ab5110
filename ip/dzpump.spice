.subckt dzpump vdd vss up dn en dz ib vctrl fire

* BIAS
XMNB ib ib vss vss sg13_lv_nmos w=8u l=2u ; 10 uA diode, long against DIBL
XMNP pbias ib vss vss sg13_lv_nmos w=8u l=2u ; 10 uA to the PMOS diode
XMPB pbias pbias vdd vdd sg13_lv_pmos w=15u l=1u ; low overdrive for headroom at vctrl 0.8 V
Cpbias pbias vss 5f ; wire

* SINK
XMNS nsink ib vss vss sg13_lv_nmos w=16u l=2u ng=2 ; 2x the diode, 20 uA for the ring's wide band windows
XMNSO vctrl selup nsink vss sg13_lv_nmos w=2u l=0.13u ; output switch
XMNSD ndump selupb nsink vss sg13_lv_nmos w=2u l=0.13u ; dump switch
XMPDD ndump ndump vdd vdd sg13_lv_pmos w=8u l=0.5u ; holds the dump node near mid-window
Cnsink nsink vss 3f ; wire

* SOURCE
XMPS psrc pbias vdd vdd sg13_lv_pmos w=28u l=1u ng=2 ; 1.85x the diode, trimmed to match the sink
XMPSO vctrl seldnb psrc vdd sg13_lv_pmos w=4u l=0.13u ; output switch, wide for 0.34 V headroom at ss
XMPSD pdump seldn psrc vdd sg13_lv_pmos w=4u l=0.13u ; dump switch
XMNDD pdump pdump vss vss sg13_lv_nmos w=2u l=0.5u ; holds the dump node near mid-window
Cpsrc psrc vss 3f ; wire

* DEAD-ZONE TIMERS
* Each pulse charges an rppd-cap_cmim node from zero, and the pulse counts only after the node
* crosses the inverter threshold. The node is cleared by an NMOS as soon as the pulse ends.
XUPB upb up vdd vss sg13g2_inv_1
XUPR upr upb vdd vss sg13g2_inv_1
XRUP upr uptimer vss rppd w=0.5u l=22.5u ; 11.7 kohm, RC sets the window
XCUP uptimer vss cap_cmim w=12u l=12u ; 216 fF
XMUPCLR uptimer upb vss vss sg13_lv_nmos w=1u l=0.13u ; clears the timer between pulses
XUPT1 uptimerb uptimer vdd vss sg13g2_inv_1
XUPT2 upok uptimerb vdd vss sg13g2_inv_1
Cupok upok vss 2f ; wire

XDNB dnb dn vdd vss sg13g2_inv_1
XDNR dnr dnb vdd vss sg13g2_inv_1
XRDN dnr dntimer vss rppd w=0.5u l=22.5u ; 11.7 kohm, RC sets the window
XCDN dntimer vss cap_cmim w=12u l=12u ; 216 fF
XMDNCLR dntimer dnb vss vss sg13_lv_nmos w=1u l=0.13u ; clears the timer between pulses
XDNT1 dntimerb dntimer vdd vss sg13g2_inv_1
XDNT2 dnok dntimerb vdd vss sg13g2_inv_1
Cdnok dnok vss 2f ; wire

* SELECT
XDZB dzb dz vdd vss sg13g2_inv_1
XUPE upen up en vdd vss sg13g2_and2_1
XDNE dnen dn en vdd vss sg13g2_and2_1
XSELUPB selupb upok dzb upen vdd vss sg13g2_o21ai_1
XSELUP selup selupb vdd vss sg13g2_inv_1
XSELDNB seldnb dnok dzb dnen vdd vss sg13g2_o21ai_1
XSELDN seldn seldnb vdd vss sg13g2_inv_1
Cselup selup vss 2f ; wire
Cselupb selupb vss 2f ; wire
Cseldn seldn vss 2f ; wire
Cseldnb seldnb vss 2f ; wire

* FIRE
* Taken from the timer outputs, which stay high until the timer is cleared after the pulse
* ends, so fire is a full-swing pulse even where the pump itself only sees a runt.
XPASSB passb upok dnok vdd vss sg13g2_nor2_1
XFIRE fire passb dzb vdd vss sg13g2_nor2_1
.ends dzpump
