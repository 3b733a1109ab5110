.subckt bauquad vdda vdd vss ref_in en_bias en_ldo fast band4 band3 band2 band1 band0 s1 s0
+ preset en_ss en_fll dz out0 out90 out180 out270 fire div vreg vctrl

* SUPPLY
Xbias vdd vss en_bias ib_ss ib_fll ib_ldo vref bias
Xldo vdda vss ib_ldo vref en_ldo fast vreg ldo

* OSCILLATOR AND BUFFERS
Xring vreg vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270 vco_ring
Xbuf0 ck0 out0 aux0 vdd vss qbuf
Xbuf90 ck90 out90 aux90 vdd vss qbuf
Xbuf180 ck180 out180 aux180 vdd vss qbuf
Xbuf270 ck270 out270 aux270 vdd vss qbuf
Xdummy180 aux180 vdd vss qbuf_dummy
Xdummy270 aux270 vdd vss qbuf_dummy

* SUB-SAMPLING PATH
Xpulser vdd vss ref_in aux90 en_ss ref refb pul pulser
Xsampler vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n sspd
Xpump vdd vss vs_p vs_n pul ib_ss en_ss vctrl sscp

* FREQUENCY-LOCKED HELPER
Xprescaler vdd vss aux0 mc prescaled prescaler
Xcounter vdd vss prescaled s1 s0 mc div counter
Xpfd vdd vss ref div up dn pfd
Xhelper vdd vss up dn en_fll dz ib_fll vctrl fire dzpump

* LOOP FILTER
Xfilter vctrl vreg vss preset lpf

* WIRE ESTIMATES
Cw0 ck0 vss 10f
Cw90 ck90 vss 10f
Cw180 ck180 vss 10f
Cw270 ck270 vss 10f
Cwaux0 aux0 vss 5f
Cwaux90 aux90 vss 5f
Cwaux180 aux180 vss 5f
Cwaux270 aux270 vss 5f
Cwref ref vss 5f
Cwrefb refb vss 5f
Cwpul pul vss 5f
Cwvsp vs_p vss 5f
Cwvsn vs_n vss 5f
Cwmc mc vss 5f
Cwpre prescaled vss 5f
Cwdiv div vss 5f
Cwup up vss 5f
Cwdn dn vss 5f
Cwctrl vctrl vss 5f
.ends bauquad
