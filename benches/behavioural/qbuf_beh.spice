.subckt qbuf_beh in out aux vdd vss params: tau1=64p tau2=23p cin=5f cc=55f rbias=300k vth=0.4

* COUPLING AND SELF-BIAS
Cc in gate {cc}
Cgate gate vss {cin}
Rbias mid gate {rbias}

* SLICE AND DELAY
* The second slice sits below half scale, so out rests high at the operating point, as on transistors.
Bs1 s1 0 V = 0.5*(1+tanh((v(gate,vss)-vth*v(vdd,vss))/20m))
R1 s1 n1 1k
C1 n1 0 {tau1/1k}
Bmid mid vss V = v(vdd,vss)*(1-v(n1))
Bs2 s2 0 V = 0.5*(1+tanh((v(n1)-0.4)/20m))
R2 s2 n2 1k
C2 n2 0 {tau2/1k}

* DRIVERS
Bout oo vss V = v(vdd,vss)*v(n2)
Rout oo out 50
Baux ao vss V = v(vdd,vss)*v(n2)
Raux ao aux 50
.ends qbuf_beh
