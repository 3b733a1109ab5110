.subckt pulser_beh vdd vss ref_in ck90 en ref refb pul params: tbuf=20p

* INPUT LOADS
Cin ref_in vss 5f
Cck ck90 vss 6f

* REFERENCE BUFFER
Bsl sl 0 V = 0.5*(1+tanh((v(ref_in,vss)-0.5*v(vdd,vss))/20m))
Rsl sl sf 1k
Csf sf 0 {tbuf/1k}
Bref ro vss V = v(vdd,vss)*v(sf)
Rref ro ref 50
Brefb rbo vss V = v(vdd,vss)*(1-v(sf))
Rrefb rbo refb 50

* PULSE
Xff1 ref ck90 vss q1 vdd vss pulser_beh_dff
Xff2 q1 ck90 vss q2 vdd vss pulser_beh_dff
Bpl pl 0 V = 0.5*(1+tanh((v(q1,vss)-0.5*v(vdd,vss))/30m))*0.5*(1-tanh((v(q2,vss)-0.5*v(vdd,vss))/30m))
+ * 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/30m))
Rpl pl pf 1k
Cpf pf 0 10f
Bpul po vss V = v(vdd,vss)*v(pf)
Rpul po pul 100
.ends pulser_beh

* FLIP-FLOP, ACTIVE-HIGH ASYNCHRONOUS RESET
* Nodes m and s hold the master and slave states as 0 to 1 V, so .ic on s presets q.
.subckt pulser_beh_dff d ck r q vdd vss params: tau=8p tedge=20p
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
.ends pulser_beh_dff
