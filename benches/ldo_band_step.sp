ldo recovery after an 8-code band step of the ring it supplies

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdda vdda 0 {vdda}
Vdd vdd 0 {vdd}
Vss vss 0 0

* SEQUENCER SIGNALS
* Regulation after start-up: en high and fast low, each through two kit inverters.
Ven_src en_src 0 {vdd}
Xen_a en_b en_src vdd vss sg13g2_inv_1
Xen_b en en_b vdd vss sg13g2_inv_1
Vfast_src fast_src 0 0
Xfast_a fast_b fast_src vdd vss sg13g2_inv_1
Xfast_b fast fast_b vdd vss sg13g2_inv_1
Cwire_en en vss 5f ; wire
Cwire_fast fast vss 5f ; wire

* BAND STEP
* band3 rises at 1 us through two kit inverters, so the code goes from 16 to 24.
Vstep_src step_src 0 pwl(0 0 1u 0 1.0001u {vdd})
Xstep_a step_b step_src vdd vss sg13g2_inv_1
Xstep_b band3 step_b vdd vss sg13g2_inv_1
Cwire_band3 band3 vss 5f ; wire

* BIAS AND REGULATOR
Xbias vdd vss en ib_ss ib_fll ib_ldo vref bias
Xss_diode ib_ss ib_ss vss vss sg13_lv_nmos w=4u l=2u
Xfll_diode ib_fll ib_fll vss vss sg13_lv_nmos w=4u l=2u
Cwire_ib ib_ldo vss 5f ; wire
Cwire_vref vref vss 5f ; wire
Xdut vdda vss ib_ldo vref en fast vreg ldo

* RING LOAD
Vctrl_src vctrl_src 0 0.55
Rctrl vctrl_src vctrl 10k
Vband_hi band4 0 {vdd}
Vband_lo band_lo 0 0
Vring vreg vring 0
Xring vring vss vctrl band4 band3 band_lo band_lo band_lo ck0 ck90 ck180 ck270 vco_ring
Cwire_vreg vreg vss 5f ; wire
Cwire_ck0 ck0 vss 10f ; wire
Cwire_ck90 ck90 vss 10f ; wire
Cwire_ck180 ck180 vss 10f ; wire
Cwire_ck270 ck270 vss 10f ; wire

* RING START
* The ring rests balanced in the operating point, so its phases are set apart as it starts.
.ic v(ck0)=1.19 v(ck180)=0 v(ck90)=0.6 v(ck270)=0.6

* PROBE
* A 2 ns average of vreg, so the ring's own ripple does not count against the 1 mV band.
Eprobe probe_in 0 vreg 0 1
Rprobe probe_in vreg_avg 2k
Cprobe vreg_avg 0 1p

* The operating point with en high does not converge at ff without a path from every node to
* ground. 10 Gohm loads vreg by 0.1 nA.
.option rshunt=1e10

* reltol 1e-3 moved recovery_ns by 1.4 ns at tt against 1e-4 (1269.65 against 1271.02 ns), inside
* 1% of the 200 ns limit.
.option reltol=1e-3
.option method=trap
.tran 100p 2.5u

.control
set num_threads=1
run

* LEVELS AND DROOP
let before = -1
let after = -1
let lowest = -1
let tail = -1
let iring_before = -1
let iring_after = -1
meas tran before avg v(vreg_avg) from=0.9u to=1u > /dev/null
meas tran after avg v(vreg_avg) from=2.4u to=2.5u > /dev/null
meas tran tail avg v(vreg_avg) from=2.2u to=2.3u > /dev/null
meas tran lowest min v(vreg_avg) from=1u to=2.5u > /dev/null
meas tran iring_before avg i(vring) from=0.9u to=1u > /dev/null
meas tran iring_after avg i(vring) from=2.4u to=2.5u > /dev/null

* RECOVERY
* The last time the averaged vreg is more than 1 mV from its new level.
let tout = -1
let outside = abs(v(vreg_avg) - after) - 1m
meas tran tout when outside=0 cross=LAST > /dev/null

* FIGURES
if ( before > 0.5 & after > 0.5 & lowest > 0.5 )
  let droop_mv = (before - lowest)*1000
  let shift_mv = (after - before)*1000
  echo "droop_mv = $&droop_mv"
  echo "shift_mv = $&shift_mv"
  let tail_mv = (after - tail)*1000
  echo "tail_mv = $&tail_mv"
end
if ( iring_before > 0 & iring_after > 0 )
  let step_pct = (iring_after/iring_before - 1)*100
  echo "step_pct = $&step_pct"
end
if ( before > 0.5 & after > 0.5 & tout > 1u )
  let recovery_ns = (tout - 1u)*1e9
  echo "recovery_ns = $&recovery_ns"
end
.endc
.end
