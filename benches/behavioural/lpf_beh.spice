.subckt lpf_beh vctrl vreg vss preset params: r=12k c1=40p c2=1.5p rpreset=8.5k

R1 vctrl nzero {r}
C1 nzero vreg {c1}
C2 vctrl vreg {c2}

* PRESET
* The threshold follows vreg/2 because the block has no vdd pin.
Bpreset vctrl vss I = 0.5*(1+tanh((v(preset,vss)-0.5*v(vreg,vss))/30m))*(v(vctrl,vss)-0.46*v(vreg,vss))/rpreset
.ends lpf_beh
