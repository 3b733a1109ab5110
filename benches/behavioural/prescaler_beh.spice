.subckt prescaler_beh vdd vss ck mc out

Cck ck vss 6f
Cmc mc vss 3f

* NEXT STATE
Bd1 d1 vss V = v(vdd,vss)*0.5*(1-tanh((v(q1,vss)-0.5*v(vdd,vss))/30m))*0.5*(1-tanh((v(q2,vss)-0.5*v(vdd,vss))/30m))
Bd2 d2 vss V = v(vdd,vss)*0.5*(1+tanh((v(mc,vss)-0.5*v(vdd,vss))/30m))*0.5*(1+tanh((v(q1,vss)-0.5*v(vdd,vss))/30m))

* STATE
Xff1 d1 ck vss q1 vdd vss prescaler_beh_dff
Xff2 d2 ck vss q2 vdd vss prescaler_beh_dff

* OUTPUT
Bout oo vss V = v(q1,vss)
Rout oo out 100
.ends prescaler_beh

* FLIP-FLOP, ACTIVE-HIGH ASYNCHRONOUS RESET
* Nodes m and s hold the master and slave states as 0 to 1 V, so .ic on s presets q.
.subckt prescaler_beh_dff d ck r q vdd vss params: tau=8p tedge=20p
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
.ends prescaler_beh_dff
