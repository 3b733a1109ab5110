pulser sample clocks and pump pulse at the lock phase

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/qbuf.spice

.param ref_period=13.3333n
.param ring_period={ref_period/8}
.param ck_delay=0.5n

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* REFERENCE THROUGH 50 OHM
Vref ref_src 0 pulse(0 {vdd} 2n 150p 150p {ref_period/2-150p} {ref_period})
Rref ref_src ref_in 50
Cref_pin ref_in vss 5f ; wire

* RING-LIKE CK90
* A square wave through 1 kohm into 100 fF gives about 240 ps edges, like a ring node.
Vck ck_src 0 pulse(0 {vdd} {ck_delay} 20p 20p {ring_period/2-20p} {ring_period})
Rck ck_src ck90_ring 1k
Cck ck90_ring vss 90f
Cwire_ring ck90_ring vss 10f ; wire
Xbuf ck90_ring ser_clock ck90 vdd vss qbuf
Xser ser_q ser_qn ser_clock vss vdd vdd vss sg13g2_dfrbp_1
Cwire_ser ser_clock vss 20f ; wire
Cwire_ck90 ck90 vss 5f ; wire

* ENABLE
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})

* DEVICE UNDER TEST
Xdut vdd vss ref_in ck90 en ref refb pul pulser

* LOADS
Xpfd pfd_q pfd_qn ref vss vdd vdd vss sg13g2_dfrbp_1
Cref ref vss 30f ; sampler gates and wire
Crefb refb vss 30f ; sampler gates and wire
Cpul pul vss 20f ; transconductor switch gates and wire

.option method=trap
.tran 5p 84n

.control
set num_threads=1
let quarter = 1.66667e-9/4

* PLACE CK90 A QUARTER PERIOD AFTER REF
* A short first run finds the reference buffer delay, then the ring ck90 edge is put at ref plus a quarter period.
* The fine step resolves the ps-level skew between ref and refb.
tran 30p 20n
let half = v(vdd)[0]/2
let t_ref = -1
let t_ring = -1
meas tran t_ref when v(ref)=$&half rise=2 > /dev/null
meas tran t_ring when v(ck90_ring)=$&half rise=1 td=$&t_ref > /dev/null
if ( t_ref > 0 & t_ring > 0 )
  let shift = t_ref + quarter - t_ring
  let ck_delay_new = 0.5e-9 + shift
  if ( ck_delay_new < 0 )
    let ck_delay_new = ck_delay_new + 1.66667e-9
  end
  alterparam ck_delay = $&ck_delay_new
  reset
  tran 5p 84n
  let half = v(vdd)[0]/2
  let ok = 1
  let ratio_worst = 1
  let margin_worst = 1
  let skew_worst = 0
  let k = 2
  repeat 5
    let t_rise = -1
    let t_fall = -1
    let t_refb = -1
    let t_pin = -1
    let t_pul_rise = -1
    let t_pul_fall = -1
    * pul pairs with the first pulse after ref's edge, since the buffer in front of the pulser settles
    * over the first reference cycles and may drop a pulse there.
    meas tran t_rise when v(ref)=$&half rise=$&k > /dev/null
    meas tran t_fall when v(ref)=$&half fall=$&k > /dev/null
    meas tran t_refb when v(refb)=$&half fall=$&k > /dev/null
    meas tran t_pin when v(ref_in)=$&half rise=$&k > /dev/null
    meas tran t_pul_rise when v(pul)=$&half rise=1 td=$&t_rise > /dev/null
    meas tran t_pul_fall when v(pul)=$&half fall=1 td=$&t_pul_rise > /dev/null
    let pul_late = t_pul_rise - t_rise
    if ( t_rise > 0 & t_fall > 0 & t_refb > 0 & t_pin > 0 & pul_late > 0 & pul_late < 2*1.66667e-9 & t_pul_fall > t_pul_rise )
      let ratio = (t_pul_fall - t_pul_rise)/1.66667e-9
      if ( abs(ratio - 1) > abs(ratio_worst - 1) )
        let ratio_worst = ratio
      end
      let skew = abs(t_refb - t_rise)
      if ( skew > skew_worst )
        let skew_worst = skew
      end
      let ref_delay = t_rise - t_pin
      let t_change = t_rise
      repeat 2
        let t_start = t_change - 1.66667e-9
        let t_before = -1
        let t_after = -1
        meas tran t_before when v(xdut.clock)=$&half rise=1 td=$&t_start > /dev/null
        meas tran t_after when v(xdut.clock)=$&half rise=1 td=$&t_change > /dev/null
        if ( t_before > 0 & t_before < t_change & t_after > t_change )
          let margin = min(t_change - t_before, t_after - t_change)
          if ( margin < margin_worst )
            let margin_worst = margin
          end
        else
          let ok = 0
        end
        let t_change = t_fall
      end
    else
      let ok = 0
    end
    let k = k + 1
  end
  if ( ok > 0 )
    let pul_ratio = ratio_worst
    let margin_ps = margin_worst*1e12
    let ref_delay_ps = ref_delay*1e12
    let skew_ps = skew_worst*1e12
    echo "pul_ratio = $&pul_ratio"
    echo "margin_ps = $&margin_ps"
    echo "ref_delay_ps = $&ref_delay_ps"
    echo "skew_ps = $&skew_ps"
  end
end
.endc
.end
