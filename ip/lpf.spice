.subckt lpf vctrl vreg vss preset

* ZERO AND INTEGRATING CAPACITOR
XR1 vctrl nzero vss rppd w=1u l=11.6u ; 3 kohm, a quarter of the first cut's for the ring's wide band windows
XC1a nzero vreg cap_cmim w=164u l=164u ; C1 is 160 pF in four 40 pF plates, keeps the zero near 330 kHz
XC1b nzero vreg cap_cmim w=164u l=164u
XC1c nzero vreg cap_cmim w=164u l=164u
XC1d nzero vreg cap_cmim w=164u l=164u

* RIPPLE POLE
XC2 vctrl vreg cap_cmim w=63u l=63u ; 6 pF, the same ripple pole as 1.5 pF on 12 kohm

* PRESET DIVIDER
* Both ends are switched, so the divider draws current only while preset is high.
XMPI presetb preset vreg vreg sg13_lv_pmos w=1u l=0.13u ; local inverter, vreg is the only rail here
XMNI presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPT ntop presetb vreg vreg sg13_lv_pmos w=32u l=0.13u ; about 40 ohm, small against 4 kohm
XRT ntop ntap vss rppd w=4u l=63.4u ; 4 kohm top
XRB ntap nbottom vss rppd w=4u l=54.6u ; 3.45 kohm bottom, ratio 0.46 with the switches
XMNB nbottom preset vss vss sg13_lv_nmos w=16u l=0.13u ; about 40 ohm
XMNS vctrl preset ntap vss sg13_lv_nmos w=8u l=0.13u ; transmission gate to vctrl, about 2 kohm Thevenin with it, so the preset settles 166 pF within the reset
XMPS vctrl presetb ntap vreg sg13_lv_pmos w=16u l=0.13u
Cwtap ntap vss 5f ; wire
.ends lpf
