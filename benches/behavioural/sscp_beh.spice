.subckt sscp_beh vdd vss vs_p vs_n pul ib en vctrl params: gm=10u ilim=5u

* INPUTS
Bib ib vss I = 250u*(25m*ln(1+exp((v(ib,vss)-0.35)/25m)))**2
Cp vs_p vss 2f
Cn vs_n vss 2f

* GATE
Bgate gate 0 V = 0.5*(1+tanh((v(pul,vss)-0.5*v(vdd,vss))/30m))*0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/30m))

* OUTPUT
* Compliance fades the current within 0.15 V of either rail.
Bout vdd vctrl I = v(gate)*ilim*tanh(gm*v(vs_p,vs_n)/ilim)
+ * (v(vs_p,vs_n) > 0 ? 0.5*(1+tanh((v(vdd,vctrl)-0.15)/40m)) : 0.5*(1+tanh((v(vctrl,vss)-0.15)/40m)))
Cout vctrl vss 5f
.ends sscp_beh
