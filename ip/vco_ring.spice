.subckt vco_ring vreg vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270

* TUNING CURRENT
* Every tuned pull-up mirrors the diode on vtune rather than taking vctrl on its gate. A bare PMOS
* on vctrl is near its threshold at the top of the window, so its slope there fell to a fifth.
Xtuning vreg vss vctrl vtune vco_ring_tuning

* BAND SWITCHES
* A band's tuned fingers take vtune through a transmission gate when on and are held at vreg when
* off, so no switch sits in series with a finger and the ring nodes see the same load in every band.
Xswitch4 band4 tune4 vreg vss vtune vco_ring_switch
Xswitch3 band3 tune3 vreg vss vtune vco_ring_switch
Xswitch2 band2 tune2 vreg vss vtune vco_ring_switch
Xswitch1 band1 tune1 vreg vss vtune vco_ring_switch
Xswitch0 band0 tune0 vreg vss vtune vco_ring_switch

* STAGES
* Main path ck0 -> ck270 -> ck180 -> ck90 -> ck0, every stage inverting, so ck90 lags ck0.
Xstage0 ck0 ck90 ck180 vreg vss vtune tune4 tune3 tune2 tune1 tune0 vco_ring_stage
Xstage270 ck270 ck0 ck90 vreg vss vtune tune4 tune3 tune2 tune1 tune0 vco_ring_stage
Xstage180 ck180 ck270 ck0 vreg vss vtune tune4 tune3 tune2 tune1 tune0 vco_ring_stage
Xstage90 ck90 ck180 ck270 vreg vss vtune tune4 tune3 tune2 tune1 tune0 vco_ring_stage
.ends vco_ring

.subckt vco_ring_tuning vreg vss vctrl vtune

* FALLING BRANCH
* The PMOS branch fades as vctrl nears vreg minus its threshold, and the NMOS branch takes over
* there with the same slope, so the diode current is linear in vctrl over the whole window.
XMp pdrain vctrl psource vreg sg13_lv_pmos w=16u ng=10 l=0.5u ; wide, so the 5 kohm sets its slope
XRp vreg psource vss rppd w=1u l=19u ; 5 kohm
XMpdiode pdrain pdrain vss vss sg13_lv_nmos w=8u ng=4 l=0.5u
XMpmirror vtune pdrain vss vss sg13_lv_nmos w=8u ng=4 l=0.5u ; 1:1, adds to the diode current

* RISING BRANCH
XMn ndrain vctrl nsource vss sg13_lv_nmos w=8u ng=4 l=0.5u ; wide, so the 5 kohm sets its slope
XRn nsource vss vss rppd w=1u l=19u ; 5 kohm, equal to XRp
XMndiode ndrain ndrain vreg vreg sg13_lv_pmos w=16u ng=10 l=0.5u
XMnmirror vtune ndrain vreg vreg sg13_lv_pmos w=16u ng=10 l=0.5u ; 1:1, takes from the diode current

* DIODE
XRbase vtune vss vss rppd w=1u l=45u ; 11.8 kohm, keeps the diode on at vctrl 0.8 V at every corner
XMdiode vtune vtune vreg vreg sg13_lv_pmos w=4u ng=4 l=0.5u ; the fingers' length, so they mirror it
.ends vco_ring_tuning

.subckt vco_ring_stage out main opposite vreg vss vtune tune4 tune3 tune2 tune1 tune0

* INPUTS
XMmain out main vss vss sg13_lv_nmos w=8u ng=4 l=0.5u ; pulls down against band 31 at vctrl 0.3 V, and no more, to keep the crossing up
XMff out opposite vss vss sg13_lv_nmos w=6u ng=4 l=0.5u ; feed-forward, with XMcross an inverter from the opposite node

* NEGATIVE-RESISTANCE LOAD
XMcross out opposite vreg vreg sg13_lv_pmos w=0.8u l=0.5u ; small, it sets the untuned floor of every band

* BASE PULL-UP
XMtune out vtune vreg vreg sg13_lv_pmos w=8u ng=5 l=0.5u ; six units, so band 0 has a wide window and a small step to band 1

* BAND FINGERS
* Every finger is tuned, with no fixed share, so each band's window is as wide as the floor allows.
XMtune4 out tune4 vreg vreg sg13_lv_pmos w=20.8u ng=16 l=0.5u ; 16 units
XMtune3 out tune3 vreg vreg sg13_lv_pmos w=10.4u ng=8 l=0.5u ; 8 units
XMtune2 out tune2 vreg vreg sg13_lv_pmos w=5.2u ng=4 l=0.5u ; 4 units
XMtune1 out tune1 vreg vreg sg13_lv_pmos w=2.6u ng=2 l=0.5u ; 2 units
XMtune0 out tune0 vreg vreg sg13_lv_pmos w=1.3u l=0.5u ; 1 unit, a band step of about 7% at 450 MHz at ff
.ends vco_ring_stage

.subckt vco_ring_switch band tune vreg vss vtune
XMinvn bandb band vss vss sg13_lv_nmos w=1u l=0.13u
XMinvp bandb band vreg vreg sg13_lv_pmos w=2u l=0.13u
XMpassn tune band vtune vss sg13_lv_nmos w=4u ng=2 l=0.13u ; with XMpassp, under 1 mV drop at the diode current
XMpassp tune bandb vtune vreg sg13_lv_pmos w=8u ng=4 l=0.13u
XMoff tune band vreg vreg sg13_lv_pmos w=1u l=0.13u ; holds an unused band's fingers off
.ends vco_ring_switch
