qbuf duty, delay and spacing on the ring in its 450 and 600 MHz bands

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/qbuf.spice

.param vring=1.2 tune=0.55

* SUPPLIES
* The ring runs from a 1.2 V source through 2 ohm, the regulator's level at every corner. The buffers
* and the serializer pins have their own sources so that their power can be read apart.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbuf vbuf 0 {vdd}
Vser vser 0 {vdd}
Vsource vsource 0 {vring}
Rsource vsource vreg 2

* CONTROL
Vtune vtune 0 {tune}
Rtune vtune vctrl 10k
Vpreset preset 0 0
Xfilter vctrl vreg vss preset lpf
Vband4 band4 0 0
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* RING
Xring vreg vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270 vco_ring
Cwire0 ck0 vss 10f ; wire
Cwire90 ck90 vss 10f ; wire
Cwire180 ck180 vss 10f ; wire
Cwire270 ck270 vss 10f ; wire

* SAMPLERS
* ref is held low, so the samplers track. The ring then sees one 20 fF hold capacitor through a
* switch on every phase, as it does at lock, where a dummy tracks while ref is high.
Vref ref 0 0
Vrefb refb 0 {vdd}
Xsampler vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n sspd

* BUFFERS
Xbuf0 ck0 out0 aux0 vbuf vss qbuf
Xbuf90 ck90 out90 aux90 vbuf vss qbuf
Xbuf180 ck180 out180 aux180 vbuf vss qbuf
Xbuf270 ck270 out270 aux270 vbuf vss qbuf

* AUX LOADS
Vmodulus mc 0 {vdd}
Xprescaler vdd vss aux0 mc prescaled prescaler
Cprescaled prescaled vss 5f ; wire
Vrefin refsource 0 0
Rrefin refsource ref_in 50
Xpulser vdd vss ref_in aux90 vdd pulser_ref pulser_refb pul pulser
Cpulser_ref pulser_ref vss 40f ; sampler gates
Cpulser_refb pulser_refb vss 40f ; sampler gates
Cpul pul vss 20f ; transconductor switch gates
Xdummy180 aux180 vdd vss qbuf_dummy
Xdummy270 aux270 vdd vss qbuf_dummy
Cwaux0 aux0 vss 5f ; wire
Cwaux90 aux90 vss 5f ; wire
Cwaux180 aux180 vss 5f ; wire
Cwaux270 aux270 vss 5f ; wire

* SERIALIZER INPUTS
* The clock pin of sg13g2_dfrbp_1 enters an inverter of sg13g2_inv_1's size and nothing else.
Xser0 sclk0 out0 vser vss sg13g2_inv_1
Xser90 sclk90 out90 vser vss sg13g2_inv_1
Xser180 sclk180 out180 vser vss sg13g2_inv_1
Xser270 sclk270 out270 vser vss sg13g2_inv_1
Csclk0 sclk0 vss 3f ; wire
Csclk90 sclk90 vss 3f ; wire
Csclk180 sclk180 vss 3f ; wire
Csclk270 sclk270 vss 3f ; wire
Cwout0 out0 vss 20f ; wire
Cwout90 out90 vss 20f ; wire
Cwout180 out180 vss 20f ; wire
Cwout270 out270 vss 20f ; wire

* Every run starts from these levels with uic. The operating point of the kicked ring with the kit
* flip-flops of the pulser on its aux load converges only through source stepping, and not at every
* corner. The kick at the 45 degree point starts the ring, and the filter starts at its level.
.ic v(ck0)={vring} v(ck90)={vring} v(ck180)=0 v(ck270)=0
.ic v(vreg)={vring} v(vctrl)={tune} v(xfilter.nzero)={tune}
* The kit's capacitor has an inner node behind its series resistance, which uic would start at 0 V.
.ic v(xfilter.xc1a.1)={tune} v(xfilter.xc1b.1)={tune} v(xfilter.xc1c.1)={tune} v(xfilter.xc1d.1)={tune}
.ic v(xfilter.xc2.1)={tune}
* reltol 1e-3 moved no duty_pct by more than 0.011 points at tt against 1e-4.
.option reltol=1e-3
.option method=trap

.control
set num_threads=1
set settle = 60e-9
let supply = @vdd[dc]
set supply = "$&supply"
let half = supply/2
set half = "$&half"

* BANDS
* For each target the band search keeps the highest band whose frequency at vctrl 0.55 V is at
* most the target, as the sequencer's search does. Every trial is a short transient from the kick.
foreach target 600e6 450e6
  set code = 0
  foreach bit 4 3 2 1 0
    alter vband$bit dc = $supply
    tran 40p 28n uic
    let d0 = v(ck0) - v(ck180)
    meas tran search_start when d0=0 rise=2 td=6n
    meas tran search_stop when d0=0 rise=6 td=6n
    let frequency = 4/(search_stop - search_start)
    if frequency > $target
      alter vband$bit dc = 0
    else
      let code = $code + 2^$bit
      set code = "$&code"
    end
  end

* MAIN RUN
  let window = $settle + 0.5/$target
  let stop = $settle + 12/$target
  set window = "$&window"
  set stop = "$&stop"
  tran 20p $stop uic
  let d0 = v(ck0) - v(ck180)
  let d90 = v(ck90) - v(ck270)
  meas tran ring_start when d0=0 rise=1 td=$window
  meas tran ring_stop when d0=0 rise=9 td=$window
  let f_mhz = 8e-6/(ring_stop - ring_start)
  echo "band = $code"
  echo "f_mhz = $&f_mhz"
  meas tran ring_high max v(ck0) from=$&ring_start to=$&ring_stop
  meas tran ring_low min v(ck0) from=$&ring_start to=$&ring_stop
  meas tran ring_cross find v(ck0) at=$&ring_start
  echo "ring_high_v = $&ring_high"
  echo "ring_low_v = $&ring_low"
  echo "ring_cross_v = $&ring_cross"

* DUTY
* Four whole cycles of each output, rising edge to rising edge, at vdd/2.
  foreach phase 0 90 180 270
    meas tran r1 when v(out$phase)=$half rise=1 td=$&ring_start
    meas tran r2 when v(out$phase)=$half rise=2 td=$&ring_start
    meas tran r3 when v(out$phase)=$half rise=3 td=$&ring_start
    meas tran r4 when v(out$phase)=$half rise=4 td=$&ring_start
    meas tran r5 when v(out$phase)=$half rise=5 td=$&ring_start
    meas tran f1 when v(out$phase)=$half fall=1 td=$&r1
    meas tran f2 when v(out$phase)=$half fall=2 td=$&r1
    meas tran f3 when v(out$phase)=$half fall=3 td=$&r1
    meas tran f4 when v(out$phase)=$half fall=4 td=$&r1
    let duty_pct = 100*(f1 + f2 + f3 + f4 - r1 - r2 - r3 - r4)/(r5 - r1)
    echo "duty_pct = $&duty_pct"
  end

* DELAY AND SPACING
* Delay runs from the crossing of a phase with its opposite to the rising output. Spacing is read
* on the rising outputs, out90 a quarter period after out0.
  meas tran cross0 when d0=0 rise=2 td=$&ring_start
  meas tran cross90 when d90=0 rise=1 td=$&cross0
  meas tran cross180 when d0=0 fall=1 td=$&cross0
  meas tran cross270 when d90=0 fall=1 td=$&cross0
  meas tran edge0 when v(out0)=$half rise=1 td=$&cross0
  meas tran edge90 when v(out90)=$half rise=1 td=$&cross90
  meas tran edge180 when v(out180)=$half rise=1 td=$&cross180
  meas tran edge270 when v(out270)=$half rise=1 td=$&cross270
  meas tran next0 when v(out0)=$half rise=1 td=$&edge270
  let delays = vector(4)
  let delays[0] = edge0 - cross0
  let delays[1] = edge90 - cross90
  let delays[2] = edge180 - cross180
  let delays[3] = edge270 - cross270
  let delay_ps = 1e12*mean(delays)
  let delay_spread_ps = 1e12*(vecmax(delays) - vecmin(delays))
  echo "delay_ps = $&delay_ps"
  echo "delay_spread_ps = $&delay_spread_ps"
  let steps = vector(4)
  let steps[0] = edge90 - edge0
  let steps[1] = edge180 - edge90
  let steps[2] = edge270 - edge180
  let steps[3] = next0 - edge270
  let steps = 360*steps/(next0 - edge0) - 90
  let spacing_error_deg = vecmax(abs(steps))
  echo "spacing_error_deg = $&spacing_error_deg"

* POWER
* The four buffers and their serializer pins, without the aux loads.
  meas tran buffer_current avg i(vbuf) from=$&ring_start to=$&ring_stop
  meas tran serializer_current avg i(vser) from=$&ring_start to=$&ring_stop
  let power_mw = -1e3*$supply*(buffer_current + serializer_current)
  echo "power_mw = $&power_mw"

  foreach bit 4 3 2 1 0
    alter vband$bit dc = 0
  end
end
.endc
.end
