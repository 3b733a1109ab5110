.subckt qbuf_beh in out aux vdd vss params: tau1=64p tau2=23p cin=5f

Cin in vss {cin}

* SLICE AND DELAY
Bs1 s1 0 V = 0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))/20m))
R1 s1 n1 1k
C1 n1 0 {tau1/1k}
Bs2 s2 0 V = 0.5*(1+tanh((v(n1)-0.5)/20m))
R2 s2 n2 1k
C2 n2 0 {tau2/1k}

* DRIVERS
Bout oo vss V = v(vdd,vss)*v(n2)
Rout oo out 50
Baux ao vss V = v(vdd,vss)*v(n2)
Raux ao aux 50
.ends qbuf_beh
