.subckt vco_ring vreg vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270

* BAND SWITCHES
* A band's fixed fingers take bandb (low when on). Its tuned fingers take vctrl through a
* transmission gate when on and are held at vreg when off, so no switch sits in series with a
* finger and the load on the ring nodes does not change with the code.
Xswitch4 band4 bandb4 tune4 vreg vss vctrl vco_ring_switch
Xswitch3 band3 bandb3 tune3 vreg vss vctrl vco_ring_switch
Xswitch2 band2 bandb2 tune2 vreg vss vctrl vco_ring_switch
Xswitch1 band1 bandb1 tune1 vreg vss vctrl vco_ring_switch
Xswitch0 band0 bandb0 tune0 vreg vss vctrl vco_ring_switch

* STAGES
* Main path ck0 -> ck270 -> ck180 -> ck90 -> ck0, every stage inverting, so ck90 lags ck0.
Xstage0 ck0 ck90 ck180 vreg vss vctrl bandb4 bandb3 bandb2 bandb1 bandb0 tune4 tune3 tune2 tune1 tune0 vco_ring_stage
Xstage270 ck270 ck0 ck90 vreg vss vctrl bandb4 bandb3 bandb2 bandb1 bandb0 tune4 tune3 tune2 tune1 tune0 vco_ring_stage
Xstage180 ck180 ck270 ck0 vreg vss vctrl bandb4 bandb3 bandb2 bandb1 bandb0 tune4 tune3 tune2 tune1 tune0 vco_ring_stage
Xstage90 ck90 ck180 ck270 vreg vss vctrl bandb4 bandb3 bandb2 bandb1 bandb0 tune4 tune3 tune2 tune1 tune0 vco_ring_stage

* RING WIRING
Cwire0 ck0 vss 15f ; wire
Cwire90 ck90 vss 15f ; wire
Cwire180 ck180 vss 15f ; wire
Cwire270 ck270 vss 15f ; wire
.ends vco_ring

.subckt vco_ring_stage out main opposite vreg vss vctrl bandb4 bandb3 bandb2 bandb1 bandb0 tune4 tune3 tune2 tune1 tune0

* INPUTS
XMmain out main vss vss sg13_lv_nmos w=26u l=0.5u ; must pull the node down against the top band's pull-ups
XMff out opposite vss vss sg13_lv_nmos w=16u l=0.5u ; feed-forward, with XMcross an inverter from the opposite node

* NEGATIVE-RESISTANCE LOAD
XMcross out opposite vreg vreg sg13_lv_pmos w=3.2u l=0.5u ; small, it sets the floor of the lowest band

* BASE PULL-UP
XMtune out vctrl vreg vreg sg13_lv_pmos w=1.8u l=0.5u ; widened beyond the fingers' ratio so the lowest bands still overlap
XMfixed out vss vreg vreg sg13_lv_pmos w=0.8u l=0.5u ; keeps band 0 under 450 MHz at ff

* BAND FINGERS
* Every finger has the same fixed to tuned ratio, so Kvco stays roughly proportional to frequency.
XMfixed4 out bandb4 vreg vreg sg13_lv_pmos w=8u ng=16 l=0.5u ; 16 units
XMtune4 out tune4 vreg vreg sg13_lv_pmos w=3.2u ng=16 l=0.5u ; 16 units
XMfixed3 out bandb3 vreg vreg sg13_lv_pmos w=4u ng=8 l=0.5u ; 8 units
XMtune3 out tune3 vreg vreg sg13_lv_pmos w=1.6u ng=8 l=0.5u ; 8 units
XMfixed2 out bandb2 vreg vreg sg13_lv_pmos w=2u ng=4 l=0.5u ; 4 units
XMtune2 out tune2 vreg vreg sg13_lv_pmos w=0.8u ng=4 l=0.5u ; 4 units
XMfixed1 out bandb1 vreg vreg sg13_lv_pmos w=1u ng=2 l=0.5u ; 2 units
XMtune1 out tune1 vreg vreg sg13_lv_pmos w=0.4u ng=2 l=0.5u ; 2 units
XMfixed0 out bandb0 vreg vreg sg13_lv_pmos w=0.5u l=0.5u ; 1 unit
XMtune0 out tune0 vreg vreg sg13_lv_pmos w=0.2u l=0.5u ; 1 unit
.ends vco_ring_stage

.subckt vco_ring_switch band bandb tune vreg vss vctrl
XMinvn bandb band vss vss sg13_lv_nmos w=1u l=0.13u ; drives the gates of four fixed fingers
XMinvp bandb band vreg vreg sg13_lv_pmos w=2u l=0.13u ; drives the gates of four fixed fingers
XMpassn tune band vctrl vss sg13_lv_nmos w=2u l=0.13u ; passes the bottom of the window
XMpassp tune bandb vctrl vreg sg13_lv_pmos w=4u l=0.13u ; passes the top of the window
XMoff tune band vreg vreg sg13_lv_pmos w=1u l=0.13u ; holds an unused band's tuned fingers off
Cwire bandb vss 5f ; wire
Cwiretune tune vss 5f ; wire
.ends vco_ring_switch
