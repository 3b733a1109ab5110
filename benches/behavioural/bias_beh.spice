.subckt bias_beh vdd vss en ib_ss ib_fll ib_ldo vref params: iout=10u vout=0.9 rout=36k

Blen len 0 V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/30m))

Bss vdd ib_ss I = iout*v(len)*0.5*(1+tanh((v(vdd,ib_ss)-0.25)/40m))
Bfll vdd ib_fll I = iout*v(len)*0.5*(1+tanh((v(vdd,ib_fll)-0.25)/40m))
Bldo vdd ib_ldo I = iout*v(len)*0.5*(1+tanh((v(vdd,ib_ldo)-0.25)/40m))
Rss ib_ss vss 100meg
Rfll ib_fll vss 100meg
Rldo ib_ldo vss 100meg
Bvref vss vref I = vout*v(len)/rout
Rvref vref vss {rout}
.ends bias_beh
