.subckt pulser vdd vss ref_in ck90 en ref refb pul

* REFERENCE INPUT
XM1 in_b ref_in vss vss sg13_lv_nmos w=1u l=0.13u ; small load on the pin
XM2 in_b ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ; mid-rail threshold
XM3 split in_b vss vss sg13_lv_nmos w=2u l=0.13u ; fanout of about 3
XM4 split in_b vdd vdd sg13_lv_pmos w=4u l=0.13u ; fanout of about 3
Csplit split vss 3f ; wire

* TRUE AND COMPLEMENT PATHS
XM5 pre_ref split vss vss sg13_lv_nmos w=1.5u l=0.13u ; one inversion toward ref
XM6 pre_ref split vdd vdd sg13_lv_pmos w=3u l=0.13u ; one inversion toward ref
XM7 pre_refb vdd split vss sg13_lv_nmos w=2.4u l=0.13u ; pass gate matches the inverter delay
XM8 pre_refb vss split vdd sg13_lv_pmos w=2.4u l=0.13u ; pass gate matches the inverter delay
Cpre_ref pre_ref vss 2f ; wire
Cpre_refb pre_refb vss 2f ; wire

* CROSSING ALIGNMENT
* Weak cross-coupled inverters hold the pre-driver nodes in opposite phase. They bring the ref to refb skew
* from 7 to 14 ps down to under 2 ps over corners.
XM9 pre_refb pre_ref vss vss sg13_lv_nmos w=0.5u l=0.13u ; weak, must not fight the paths
XM10 pre_refb pre_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ; weak
XM11 pre_ref pre_refb vss vss sg13_lv_nmos w=0.5u l=0.13u ; weak
XM12 pre_ref pre_refb vdd vdd sg13_lv_pmos w=1u l=0.13u ; weak

* SAMPLE CLOCK DRIVERS
XM13 ref pre_ref vss vss sg13_lv_nmos w=4u l=0.13u ; about 40 fF with sharp edges
XM14 ref pre_ref vdd vdd sg13_lv_pmos w=8u l=0.13u ; about 40 fF with sharp edges
XM15 refb pre_refb vss vss sg13_lv_nmos w=4u l=0.13u ; same as the ref driver
XM16 refb pre_refb vdd vdd sg13_lv_pmos w=8u l=0.13u ; same as the ref driver
XM17 refb_dummy refb vss vss sg13_lv_nmos w=0.74u l=0.13u ; mirrors the PFD clock pin on ref
XM18 refb_dummy refb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ; mirrors the PFD clock pin on ref

* RING CLOCK INPUT
XM19 ck90_b ck90 vss vss sg13_lv_nmos w=1u l=0.13u ; the contract aux load
XM20 ck90_b ck90 vdd vdd sg13_lv_pmos w=2u l=0.13u ; the contract aux load
XM21 clock ck90_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives two clock pins
XM22 clock ck90_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives two clock pins
Cck90_b ck90_b vss 2f ; wire
Cclock clock vss 3f ; wire

* PULSE FLIP-FLOPS
Xfirst first first_b clock ref en vdd vss sg13g2_dfrbp_1
Xsecond second second_b clock first en vdd vss sg13g2_dfrbp_1
* The Q output of a kit flip-flop is about 40 ps slower than its Q_N. Delay second_b by two inverters
* to match, or pul comes out 3% short of a ring period.
Xlate1 late_b second_b vdd vss sg13g2_inv_1
Xlate2 late late_b vdd vss sg13g2_inv_1
Xpul pul first late vdd vss sg13g2_and2_2 ; 20 fF of switch gates
Cfirst first vss 2f ; wire
Csecond_b second_b vss 2f ; wire
Clate late vss 2f ; wire
.ends pulser
