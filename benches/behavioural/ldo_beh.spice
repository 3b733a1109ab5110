.subckt ldo_beh vdda vss ib vref en fast vreg
+ params: gm=2 imax=5m ibleed=50u tslow=8u tfast=5n feed=22.4m cout=300p

* BIAS INPUT
Bib ib vss I = 160u*(25m*ln(1+exp((v(ib,vss)-0.5)/25m)))**2

* CONTROL LEVELS
* Thresholds sit at 0.6 V because the block has no vdd pin.
Blen len 0 V = 0.5*(1+tanh((v(en,vss)-0.6)/30m))
Blfast lfast 0 V = 0.5*(1+tanh((v(fast,vss)-0.6)/30m))

* REFERENCE
Bref 0 vref I = 1f*(v(lfast)/tfast + (1-v(lfast))/tslow)*(0.6*v(vdda,vss) - v(vref))
Cref vref 0 1f

* TARGET
* feed sets the ripple that passes from vdda at high frequency (-33 dB).
Btarget target 0 V = v(len)*(v(vref)/0.75 + feed*(v(vdda,vss) - v(vref)/0.6))

* PASS DEVICE
Bpass vdda vreg I = 0.5*(1+tanh((v(vdda,vreg)-0.1)/25m))
+ * (v(target) > v(vreg,vss) ? imax*tanh(gm*(v(target)-v(vreg,vss))/imax) : ibleed*tanh(gm*(v(target)-v(vreg,vss))/ibleed))
Cout vreg vss {cout}
.ends ldo_beh
