.subckt vco_ring_beh vreg vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270
+ params: f16=572e6 step=16.1e6 curve=-0.11e6 kv=1420e6 vsg0=0.65 sharp=0.3 cring=1.84p rout=500

* BAND CODE
Bcode code 0 V = 16*0.5*(1+tanh((v(band4,vss)-0.5*v(vreg,vss))/30m))
+ + 8*0.5*(1+tanh((v(band3,vss)-0.5*v(vreg,vss))/30m))
+ + 4*0.5*(1+tanh((v(band2,vss)-0.5*v(vreg,vss))/30m))
+ + 2*0.5*(1+tanh((v(band1,vss)-0.5*v(vreg,vss))/30m))
+ + 0.5*(1+tanh((v(band0,vss)-0.5*v(vreg,vss))/30m))

* FREQUENCY IN HZ
* Bands are close to evenly spaced in frequency, and the gain is proportional to the band's
* frequency. Fitted to the vco bench at tt, where the gain from vreg with vctrl held against it is
* small, so the tuning sees vreg - vctrl alone.
Bfreq freq 0 V = 0.5*(1+tanh((v(vreg,vss)-0.5)/50m))
+ * max(0.05, 1 + kv/f16*(v(vreg,vctrl)-vsg0))
+ * (f16 + step*(v(code)-16) + curve*(v(code)-16)*(v(code)-16))

* PHASE INTEGRATOR
* v(ph) counts cycles and is zero at the rising crossing of ck0 over ck180. Its
* current is off at the operating point, so .ic on ph sets the starting phase.
Bph 0 ph I = 1n*v(freq)*(time > 0)
Cph ph 0 1n
Rph ph 0 1t

* SUPPLY CURRENT
Bsupply vreg vss I = cring*v(vreg,vss)*v(freq)
Cctrl vctrl vss 10f

* OUTPUTS
Bo0 o0 vss V = v(vreg,vss)*0.5*(1+tanh(sharp*sin(2*pi*v(ph)))/tanh(sharp))
Bo90 o90 vss V = v(vreg,vss)*0.5*(1+tanh(sharp*sin(2*pi*(v(ph)-0.25)))/tanh(sharp))
Bo180 o180 vss V = v(vreg,vss)*0.5*(1+tanh(sharp*sin(2*pi*(v(ph)-0.5)))/tanh(sharp))
Bo270 o270 vss V = v(vreg,vss)*0.5*(1+tanh(sharp*sin(2*pi*(v(ph)-0.75)))/tanh(sharp))
R0 o0 ck0 {rout}
R90 o90 ck90 {rout}
R180 o180 ck180 {rout}
R270 o270 ck270 {rout}
.ends vco_ring_beh
