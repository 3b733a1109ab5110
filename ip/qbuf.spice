.subckt qbuf in out aux vdd vss

* INPUT STAGE
XM1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ; small load on the ring node
XM2 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ; 2x NMOS for a mid-rail threshold
Cmid mid vss 3f ; wire

* OUT DRIVER
XM3 out mid vss vss sg13_lv_nmos w=2u l=0.13u ; fanout of about 4 into the serializer load
XM4 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ; balanced edges for duty

* AUX DRIVER
XM5 aux mid vss vss sg13_lv_nmos w=1u l=0.13u ; own inverter, so aux loading does not move out
XM6 aux mid vdd vdd sg13_lv_pmos w=2u l=0.13u ; balanced edges
.ends qbuf

.subckt qbuf_dummy in vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ; the contract aux load
XM2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ; the contract aux load
Cout out vss 5f ; wire
.ends qbuf_dummy
