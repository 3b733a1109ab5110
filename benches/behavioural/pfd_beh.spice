.subckt pfd_beh vdd vss ref div up dn params: tdelay=275p

Cref ref vss 3f
Cdiv div vss 3f

* FLIP-FLOPS
Xup vdd ref rst up vdd vss pfd_beh_dff
Xdn vdd div rst dn vdd vss pfd_beh_dff

* RESET DELAY
* A ramp rather than an RC sets the delay, so it does not depend on the last
* pulse. It discharges slowly enough to clear both latches.
Bboth both 0 V = 0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/30m))*0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/30m))
Bramp 0 ramp I = 1f*(v(both)*0.5/tdelay*0.5*(1-tanh((v(ramp)-1)/50m)) - (1-v(both))*v(ramp)/30p)
Cramp ramp 0 1f
Brst ro vss V = v(vdd,vss)*0.5*(1+tanh((v(ramp)-0.5)/20m))
Rrst ro rst 100
.ends pfd_beh

* FLIP-FLOP, ACTIVE-HIGH ASYNCHRONOUS RESET
* Nodes m and s hold the master and slave states as 0 to 1 V, so .ic on s presets q.
.subckt pfd_beh_dff d ck r q vdd vss params: tau=8p tedge=20p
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
.ends pfd_beh_dff
