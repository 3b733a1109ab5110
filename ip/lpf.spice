.subckt lpf vctrl vreg vss preset

* ZERO AND INTEGRATING CAPACITOR
XR1 vctrl nzero vss rppd w=1u l=46.4u ; 12 kohm sets the zero and the loop gain
XC1a nzero vreg cap_cmim w=82u l=82u ; C1 is 40 pF in four 10 pF plates
XC1b nzero vreg cap_cmim w=82u l=82u
XC1c nzero vreg cap_cmim w=82u l=82u
XC1d nzero vreg cap_cmim w=82u l=82u

* RIPPLE POLE
XC2 vctrl vreg cap_cmim w=31u l=31u ; 1.5 pF, pole near 4 MHz above the zero's 330 kHz

* PRESET DIVIDER
* Both ends are switched, so the divider draws current only while preset is high.
XMPI presetb preset vreg vreg sg13_lv_pmos w=1u l=0.13u ; local inverter, vreg is the only rail here
XMNI presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPT ntop presetb vreg vreg sg13_lv_pmos w=8u l=0.13u ; about 150 ohm, small against 16 kohm
XRT ntop ntap vss rppd w=1u l=63.4u ; 16 kohm top
XRB ntap nbottom vss rppd w=1u l=54.6u ; 13.8 kohm bottom, ratio 0.46 with the switches
XMNB nbottom preset vss vss sg13_lv_nmos w=4u l=0.13u ; about 150 ohm
XMNS vctrl preset ntap vss sg13_lv_nmos w=2u l=0.13u ; transmission gate to vctrl, 7.3 kohm Thevenin with it
XMPS vctrl presetb ntap vreg sg13_lv_pmos w=4u l=0.13u
Cwtap ntap vss 5f ; wire
.ends lpf
