.subckt counter_beh vdd vss ck s1 s0 mc div

Cck ck vss 3f
Cs1 s1 vss 1f
Cs0 s0 vss 1f

* LEVELS
Bl0 l0 0 V = 0.5*(1+tanh((v(c0,vss)-0.5*v(vdd,vss))/30m))
Bl1 l1 0 V = 0.5*(1+tanh((v(c1,vss)-0.5*v(vdd,vss))/30m))
Bls1 ls1 0 V = 0.5*(1+tanh((v(s1,vss)-0.5*v(vdd,vss))/30m))
Bls0 ls0 0 V = 0.5*(1+tanh((v(s0,vss)-0.5*v(vdd,vss))/30m))

* COUNT 0, 1, 2
Bd0 d0 vss V = v(vdd,vss)*(1-v(l0))*(1-v(l1))
Bd1 d1 vss V = v(vdd,vss)*v(l0)
Xff0 d0 ck vss c0 vdd vss counter_beh_dff
Xff1 d1 ck vss c1 vdd vss counter_beh_dff

* SWALLOW CONTROL
* mc = count < S, with count = 2 c1 + c0
Bmc mco vss V = v(vdd,vss)*(1 - (1 - v(ls1)*(1-v(l1)))*(1 - v(ls0)*(1-v(l0))*(1-v(l1)))*(1 - v(ls1)*v(ls0)))
Rmc mco mc 100

* OUTPUT
Bdiv dvo vss V = v(c1,vss)
Rdiv dvo div 100
.ends counter_beh

* FLIP-FLOP, ACTIVE-HIGH ASYNCHRONOUS RESET
* Nodes m and s hold the master and slave states as 0 to 1 V, so .ic on s presets q.
.subckt counter_beh_dff d ck r q vdd vss params: tau=8p tedge=20p
Bld ld 0 V = 0.5*(1+tanh((v(d,vss)-0.5*v(vdd,vss))/30m))
Blc lc 0 V = 0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/30m))
Blr lr 0 V = 0.5*(1+tanh((v(r,vss)-0.5*v(vdd,vss))/30m))

* MASTER, OPEN WHILE CK LOW
Bm 0 m I = 1f/{tau}*((1-v(lr))*((1-v(lc))*v(ld) + v(lc)*0.5*(1+tanh((v(m)-0.5)/50m))) - v(m))
Cm m 0 1f

* SLAVE, OPEN WHILE CK HIGH
Bs 0 s I = 1f/{tau}*((1-v(lr))*(v(lc)*0.5*(1+tanh((v(m)-0.5)/50m)) + (1-v(lc))*0.5*(1+tanh((v(s)-0.5)/50m))) - v(s))
Cs s 0 1f

* OUTPUT
Be e 0 V = 0.5*(1+tanh((v(s)-0.5)/50m))
Re e f 1k
Cf f 0 {tedge/1k}
Bq qo vss V = v(vdd,vss)*v(f)
Rq qo q 100
.ends counter_beh_dff
