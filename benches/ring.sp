vco_ring alone at its highest band and the bottom of its tuning window

* SUPPLIES
* vreg comes straight from the corner's vdd, which spans the regulated level.
Vsupply vreg 0 {vdd}
Vground vss 0 0

* CONTROL
* The filter's series path stands in for the lpf cell: 10 kohm, then 1 pF of MIM to vss.
Vtune tune 0 0.30
XRtune tune vctrl vss rppd w=1u l=38.5u ; about 10 kohm
XCtune vctrl vss cap_cmim w=25.8u l=25.8u ; about 1 pF
Vband4 band4 0 {vdd}
Vband3 band3 0 {vdd}
Vband2 band2 0 {vdd}
Vband1 band1 0 {vdd}
Vband0 band0 0 {vdd}

* RING
Vring vreg vring 0
Xring vring vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270 vco_ring

* LOADS
* Every phase carries the qbuf input inverter, a sampler switch held open and 10 fF of wire.
XLn0 lo0 ck0 vss vss sg13_lv_nmos w=1u l=0.13u
XLp0 lo0 ck0 vreg vreg sg13_lv_pmos w=2u l=0.13u
Clo0 lo0 vss 3f
XSn0 ck0 vss hold0 vss sg13_lv_nmos w=1u l=0.13u
XSp0 ck0 vreg hold0 vreg sg13_lv_pmos w=2u l=0.13u
Chold0 hold0 vss 10f
Cwire0 ck0 vss 10f
XLn90 lo90 ck90 vss vss sg13_lv_nmos w=1u l=0.13u
XLp90 lo90 ck90 vreg vreg sg13_lv_pmos w=2u l=0.13u
Clo90 lo90 vss 3f
XSn90 ck90 vss hold90 vss sg13_lv_nmos w=1u l=0.13u
XSp90 ck90 vreg hold90 vreg sg13_lv_pmos w=2u l=0.13u
Chold90 hold90 vss 10f
Cwire90 ck90 vss 10f
XLn180 lo180 ck180 vss vss sg13_lv_nmos w=1u l=0.13u
XLp180 lo180 ck180 vreg vreg sg13_lv_pmos w=2u l=0.13u
Clo180 lo180 vss 3f
XSn180 ck180 vss hold180 vss sg13_lv_nmos w=1u l=0.13u
XSp180 ck180 vreg hold180 vreg sg13_lv_pmos w=2u l=0.13u
Chold180 hold180 vss 10f
Cwire180 ck180 vss 10f
XLn270 lo270 ck270 vss vss sg13_lv_nmos w=1u l=0.13u
XLp270 lo270 ck270 vreg vreg sg13_lv_pmos w=2u l=0.13u
Clo270 lo270 vss 3f
XSn270 ck270 vss hold270 vss sg13_lv_nmos w=1u l=0.13u
XSp270 ck270 vreg hold270 vreg sg13_lv_pmos w=2u l=0.13u
Chold270 hold270 vss 10f
Cwire270 ck270 vss 10f

.ic v(ck0)={vdd} v(ck180)=0 v(ck90)={vdd/2} v(ck270)={vdd/2} v(vctrl)=0.30

.control
set num_threads=1

* FIRST RUN
* The step is 1/50 of a 2 GHz cycle, and 30 ns hold 10 cycles down to 417 MHz.
tran 10p 30n uic
let d0 = v(ck0) - v(ck180)
let ring_start = -1
let ring_stop = -1
meas tran ring_start when d0=0 rise=1 td=6n
meas tran ring_stop when d0=0 rise=11 td=6n

* SLOW RING
* A ring too slow for the first run is run again, long enough for 10 of the cycles it showed.
if ring_stop < 0
  let ring_next = -1
  meas tran ring_next when d0=0 rise=2 td=6n
  if ring_start > 0
    if ring_next > ring_start
      let period = ring_next - ring_start
      let step = period / 50
      let stop = 6e-9 + 12 * period
      set step = "$&step"
      set stop = "$&stop"
      tran $step $stop uic
      let d0 = v(ck0) - v(ck180)
      let ring_start = -1
      let ring_stop = -1
      meas tran ring_start when d0=0 rise=1 td=6n
      meas tran ring_stop when d0=0 rise=11 td=6n
    end
  end
end

* FIGURE
* A measure that failed leaves its start value, and then no figure is printed.
if ring_start > 0
  if ring_stop > ring_start
    let fmax_mhz = 10e-6 / (ring_stop - ring_start)
    echo "fmax_mhz = $&fmax_mhz"
  else
    echo "ring: fewer than 11 rising crossings of ck0 after 6 ns, no figure"
  end
else
  echo "ring: ck0 never crossed ck180 after 6 ns, no figure"
end
.endc
.end
