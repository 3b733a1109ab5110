vco_ring alone at its highest band and the bottom of its tuning window

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/qbuf.spice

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
* Every phase drives its qbuf, whose out carries a serializer input and whose aux the dummy load,
* with the top netlist's wire estimates.
Vbuffers vdd 0 {vdd}
Xbuf0 ck0 out0 aux0 vdd vss qbuf
Xaux0 aux0 vdd vss qbuf_dummy
Xser0 sclk0 out0 vdd vss sg13g2_inv_1
Csclk0 sclk0 vss 3f ; wire
Cwout0 out0 vss 20f ; wire
Cwaux0 aux0 vss 5f ; wire
Cwire0 ck0 vss 10f ; wire
Xbuf90 ck90 out90 aux90 vdd vss qbuf
Xaux90 aux90 vdd vss qbuf_dummy
Xser90 sclk90 out90 vdd vss sg13g2_inv_1
Csclk90 sclk90 vss 3f ; wire
Cwout90 out90 vss 20f ; wire
Cwaux90 aux90 vss 5f ; wire
Cwire90 ck90 vss 10f ; wire
Xbuf180 ck180 out180 aux180 vdd vss qbuf
Xaux180 aux180 vdd vss qbuf_dummy
Xser180 sclk180 out180 vdd vss sg13g2_inv_1
Csclk180 sclk180 vss 3f ; wire
Cwout180 out180 vss 20f ; wire
Cwaux180 aux180 vss 5f ; wire
Cwire180 ck180 vss 10f ; wire
Xbuf270 ck270 out270 aux270 vdd vss qbuf
Xaux270 aux270 vdd vss qbuf_dummy
Xser270 sclk270 out270 vdd vss sg13g2_inv_1
Csclk270 sclk270 vss 3f ; wire
Cwout270 out270 vss 20f ; wire
Cwaux270 aux270 vss 5f ; wire
Cwire270 ck270 vss 10f ; wire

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
