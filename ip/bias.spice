.subckt bias vdd vss en ib_ss ib_fll ib_ldo vref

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
XMEN3 rgate en vdd vdd sg13_lv_pmos w=1u l=0.13u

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

* REFERENCE BRANCHES
* vref = 12 R3 (VBE/R2 + VT ln8/R1), a sum of currents in matched rppd, so the resistors'
* spread cancels.
XMA na rgate vdd vdd sg13_lv_pmos w=60u l=2u ng=15 ; wide, weak inversion saturates at the 0.22 V left above vref
XMB nb rgate vdd vdd sg13_lv_pmos w=60u l=2u ng=15 ; matched to XMA
XMR vref rgate vdd vdd sg13_lv_pmos w=720u l=2u ng=180 ; twelve units of XMA, so vref charges the regulator's filter within fast
XQA vss vss na pnpMPA ; one unit
XRA na vss vss rppd w=1u l=768u ; R2, 200 kohm, the CTAT share
XR1 nb eb vss rppd w=1u l=86u ; R1 sets the PTAT share, so the temperature coefficient
XQB1 vss vss eb pnpMPA ; eight units, VT ln8 across R1
XQB2 vss vss eb pnpMPA
XQB3 vss vss eb pnpMPA
XQB4 vss vss eb pnpMPA
XQB5 vss vss eb pnpMPA
XQB6 vss vss eb pnpMPA
XQB7 vss vss eb pnpMPA
XQB8 vss vss eb pnpMPA
XRB nb vss vss rppd w=1u l=768u ; R2, matched to XRA
XRR vref vss vss rppd w=1u l=46u ; R3 sets vref to 0.9 V at 42 C

* REFERENCE AMPLIFIER
* The loads carry the same current density as XMA, so od and rgate sit at the same level and the
* amplifier has no systematic offset.
XMT otail ngate vss vss sg13_lv_nmos w=4u l=2u ; 10 uA tail slews the sources' gates
XMN1 od nb otail vss sg13_lv_nmos w=4u l=2u
XMN2 rgate na otail vss sg13_lv_nmos w=4u l=2u
XMP1 od od vdd vdd sg13_lv_pmos w=44u l=2u ng=11
XMP2 rgate od vdd vdd sg13_lv_pmos w=44u l=2u ng=11
XCC rgate vdd cap_cmim w=30u l=30u ; 1.4 pF, dominant pole of the reference loop

* REFERENCE START-UP
* The branches also rest at zero current with the amplifier's inputs at vss. rstart stays high
* until na rises, and pulls rgate down meanwhile.
XMRP rstart enb vdd vdd sg13_lv_pmos w=0.5u l=8u
XMRN rstart na vss vss sg13_lv_nmos w=1u l=1u
XMRD rstart enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMRU rgate rstart vss vss sg13_lv_nmos w=0.5u l=2u ; weak, so vref does not overshoot
.ends bias
