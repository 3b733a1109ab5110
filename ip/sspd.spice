.subckt sspd vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n

* SAMPLERS
* A second switch moves the held charge onto vs while ref is high and opens while the first
* stage tracks, so the transconductor never sees the ring's full swing.
Xs0 vdd vss ref refb ck0 vs_p sspd_sampler
Xs180 vdd vss ref refb ck180 vs_n sspd_sampler

* EQUALIZER
* vs_p and vs_n are shorted while ref is low, so every transfer starts from a zero difference and no
* part of the previous hold carries over to the next.
XMEQN vs_p refb vs_n vss sg13_lv_nmos w=0.5u l=0.13u ; the held common mode sits low, where the NMOS conducts
XMEQP vs_p ref vs_n vdd sg13_lv_pmos w=1u l=0.13u ; for a crossing near mid-swing

* LOAD SAMPLERS
* ck90 and ck270 carry the same first stage and dummy, with the transfer switch left open.
Xs90 vdd vss ref refb ck90 open90 sspd_sampler
Xs270 vdd vss ref refb ck270 open270 sspd_sampler
.ends sspd

.subckt sspd_sampler vdd vss ref refb ck out

* TRACK WHILE REF IS LOW
XMN1 ck refb hold vss sg13_lv_nmos w=2u l=0.13u ; Ron near 2 kohm at mid-rail with the PMOS
XMP1 ck ref hold vdd sg13_lv_pmos w=4u l=0.13u ; twice the NMOS for a flat Ron near mid-rail
XC1 hold vss cap_cmim w=4.4u l=4.4u ; 29 fF, three times vs so that the transfer keeps three quarters of the sample

* DUMMY, TRACKS WHILE REF IS HIGH
XMN2 ck ref dummy vss sg13_lv_nmos w=2u l=0.13u
XMP2 ck refb dummy vdd sg13_lv_pmos w=4u l=0.13u
XC2 dummy vss cap_cmim w=4.4u l=4.4u

* TRANSFER WHILE REF IS HIGH
XMN3 hold ref out vss sg13_lv_nmos w=0.5u l=0.13u ; small, only the transfer step passes here
XMP3 hold refb out vdd sg13_lv_pmos w=1u l=0.13u

* WIRE
Chold hold vss 2f ; wire
Cdummy dummy vss 2f ; wire
Cout out vss 3f ; wire
.ends sspd_sampler
