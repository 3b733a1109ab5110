.subckt sspd_beh vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n
+ params: ron=1k chold=40f

Blref lref 0 V = 0.5*(1+tanh((v(ref,vss)-0.5*v(vdd,vss))/30m))
Blrefb lrefb 0 V = 0.5*(1+tanh((v(refb,vss)-0.5*v(vdd,vss))/30m))

* MAIN SAMPLERS
* An open switch keeps 1 pS so that no hold node floats at the operating point.
Bp ck0 vs_p I = ((1-v(lref))/ron+1p)*v(ck0,vs_p)
Cp vs_p vss {chold}
Bn ck180 vs_n I = ((1-v(lref))/ron+1p)*v(ck180,vs_n)
Cn vs_n vss {chold}

* DUMMY SAMPLERS
Bdp ck0 dp I = ((1-v(lrefb))/ron+1p)*v(ck0,dp)
Cdp dp vss {chold}
Bdn ck180 dn I = ((1-v(lrefb))/ron+1p)*v(ck180,dn)
Cdn dn vss {chold}

* QUADRATURE LOADS
Bq1 ck90 q1 I = ((1-v(lref))/ron+1p)*v(ck90,q1)
Cq1 q1 vss {chold}
Bq2 ck90 q2 I = ((1-v(lrefb))/ron+1p)*v(ck90,q2)
Cq2 q2 vss {chold}
Bq3 ck270 q3 I = ((1-v(lref))/ron+1p)*v(ck270,q3)
Cq3 q3 vss {chold}
Bq4 ck270 q4 I = ((1-v(lrefb))/ron+1p)*v(ck270,q4)
Cq4 q4 vss {chold}
.ends sspd_beh
