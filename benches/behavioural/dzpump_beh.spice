.subckt dzpump_beh vdd vss up dn en dz ib vctrl fire
+ params: ipump=40u twindow=1.9n treset=0.3n

* INPUTS
Bib ib vss I = 250u*(25m*ln(1+exp((v(ib,vss)-0.35)/25m)))**2
Cup up vss 3f
Cdn dn vss 3f
Blup lup 0 V = 0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/30m))
Bldn ldn 0 V = 0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/30m))
Blen len 0 V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/30m))
Bldz ldz 0 V = 0.5*(1+tanh((v(dz,vss)-0.5*v(vdd,vss))/30m))

* DEAD ZONE
* Each ramp crosses 0.5 exactly twindow + treset after its input rises, so while
* dz is high a pulse pumps only its excess. treset is the PFD overlap.
Bru 0 ru I = 1f*(v(lup)*0.5/(twindow+treset)*0.5*(1-tanh((v(ru)-1)/50m)) - (1-v(lup))*v(ru)/10p)
Cru ru 0 1f
Brd 0 rd I = 1f*(v(ldn)*0.5/(twindow+treset)*0.5*(1-tanh((v(rd)-1)/50m)) - (1-v(ldn))*v(rd)/10p)
Crd rd 0 1f
Bpu pu 0 V = v(lup)*(1 - v(ldz) + v(ldz)*0.5*(1+tanh((v(ru)-0.5)/20m)))
Bpd pd 0 V = v(ldn)*(1 - v(ldz) + v(ldz)*0.5*(1+tanh((v(rd)-0.5)/20m)))

* PUMP
Rpu pu puf 1k
Cpuf puf 0 10f
Rpd pd pdf 1k
Cpdf pdf 0 10f
Bout vdd vctrl I = ipump*v(len)*(v(pdf)*0.5*(1+tanh((v(vdd,vctrl)-0.15)/40m)) - v(puf)*0.5*(1+tanh((v(vctrl,vss)-0.15)/40m)))
Cout vctrl vss 5f

* FIRE
Bfl fl 0 V = v(ldz)*(1 - (1-v(pu))*(1-v(pd)))
Rfl fl ff 1k
Cff ff 0 20f
Bfire fo vss V = v(vdd,vss)*v(ff)
Rfire fo fire 100
.ends dzpump_beh
