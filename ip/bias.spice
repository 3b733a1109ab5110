.subckt bias vdd vss en ib_ss ib_fll ib_ldo

* CONSTANT-GM CORE
XM1 ngate ngate vss vss sg13_lv_nmos w=4u l=2u ; unit, long for mirror accuracy
XM2 pgate ngate nsrc vss sg13_lv_nmos w=16u l=2u ng=4 ; four units set the gm ratio
XRS nsrc vss vss rppd w=1u l=38u ; 10 kohm sets 10 uA
XM3 ngate pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XM4 pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* ENABLE
XMINP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMINN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMEN1 pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMEN2 ngate enb vss vss sg13_lv_nmos w=1u l=0.13u

* START-UP
* start is pulled high weakly and held low by a copy of the core current, so the
* kick into pgate stops once the core runs.
XMSP start enb vdd vdd sg13_lv_pmos w=0.5u l=8u ; about 1 uA
XMSN start ngate vss vss sg13_lv_nmos w=4u l=2u ; mirrors the core, 10 uA
XMSD start enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMSU pgate start vss vss sg13_lv_nmos w=0.5u l=0.5u

* OUTPUTS
XMO1 ib_ss pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMO2 ib_fll pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMO3 ib_ldo pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
.ends bias
