qbuf delay and duty into the serializer and dummy loads

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/qbuf.spice

.param period=1.6667n

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* RING-LIKE SOURCE
* A square wave through 1 kohm into 100 fF gives about 240 ps edges, like a ring node.
Vsrc src 0 pulse(0 {vdd} 0.2n 20p 20p {period/2-20p} {period})
Rsrc src in 1k
Csrc in vss 90f
Cwire_in in vss 10f ; wire

* DEVICE UNDER TEST
Xdut in out aux vdd vss qbuf

* LOADS
Xser q qn out vss vdd vdd vss sg13g2_dfrbp_1
Cwire_out out vss 20f ; wire
Xdummy aux vdd vss qbuf_dummy
Cwire_aux aux vss 5f ; wire

.option method=trap
.tran 5p 12n

.control
set num_threads=1
run

* EDGES
let half = v(vdd)[0]/2
let delay = -1
let aux_delay = -1
let high = -1
let cycle = -1
meas tran delay trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5 > /dev/null
meas tran aux_delay trig v(in) val=$&half rise=5 targ v(aux) val=$&half rise=5 > /dev/null
meas tran high trig v(out) val=$&half rise=5 targ v(out) val=$&half fall=5 > /dev/null
meas tran cycle trig v(out) val=$&half rise=5 targ v(out) val=$&half rise=6 > /dev/null

* FIGURES
* A delay longer than half a period would pair the wrong edges, so it prints nothing.
if ( delay > 0 & delay < 0.8e-9 )
  let delay_ps = delay*1e12
  echo "delay_ps = $&delay_ps"
end
if ( aux_delay > 0 & aux_delay < 0.8e-9 )
  let aux_delay_ps = aux_delay*1e12
  echo "aux_delay_ps = $&aux_delay_ps"
end
if ( high > 0 & cycle > 0 )
  let duty_pct = 100*high/cycle
  echo "duty_pct = $&duty_pct"
end
.endc
.end
