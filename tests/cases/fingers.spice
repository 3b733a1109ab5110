* three fingers of one PMOS, one drawn the other way round, a lone NMOS and a wiring capacitor
.subckt pair vreg vss in out
X0 out in vreg vreg sg13_lv_pmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1.3u l=0.5u pre_layout=0
X1 vreg in out vreg sg13_lv_pmos ad=0.4p pd=2.5u as=0.1p ps=1u w=1.3u l=0.5u pre_layout=0
X2 out in vreg vreg sg13_lv_pmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1.3u l=0.5u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X4 out in vreg vreg sg13_lv_pmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1.3u l=0.13u pre_layout=0
Cw0 out vss 1.5e-15
.ends pair
