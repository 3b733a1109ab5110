.subckt qbuf in out aux vdd vss

* COUPLING AND SELF-BIAS
* The gate's DC level comes from mid, so the threshold settles between the ring's mean and the level
* at which opposite phases cross, wherever the ring's levels are.
XCc in gate cap_cmim w=8u l=8u ; about 100 fF, twice the input stage's gate, so the gate keeps most of the swing
Cgate gate vss 2f ; bottom plate and wire
XMfn mid vdd gate vss sg13_lv_nmos w=0.15u l=2u ; half the first cut's resistance, so the larger coupling settles as fast
XMfp mid vss gate vdd sg13_lv_pmos w=0.15u l=2u ; keeps the resistance flat as mid swings

* INPUT STAGE
XM1 mid gate vss vss sg13_lv_nmos w=9.9u l=0.39u ; 2.2 to 1 centres the duty, three times the first cut's current drives the drivers' gates
XM2 mid gate vdd vdd sg13_lv_pmos w=4.5u l=0.39u ; weak, the ring's slow top is not used
Cmid mid vss 3f ; wire

* OUT DRIVER
* The drivers switch above the input stage's threshold, so at DC, where the input stage sits at its
* own threshold, out and aux rest high instead of at mid-rail.
XM3 out mid vss vss sg13_lv_nmos w=4u l=0.26u ; fanout of about 4, twice the length to halve the length spread
XM4 out mid vdd vdd sg13_lv_pmos w=8u l=0.26u ; balanced edges for duty

* AUX DRIVER
XM5 aux mid vss vss sg13_lv_nmos w=2u l=0.26u ; own inverter, so aux loading does not move out, sized as out's half
XM6 aux mid vdd vdd sg13_lv_pmos w=4u l=0.26u ; balanced edges
.ends qbuf

.subckt qbuf_dummy in vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ; the contract aux load
XM2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ; the contract aux load
Cout out vss 5f ; wire
.ends qbuf_dummy
