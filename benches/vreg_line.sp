ldo output against vdda and temperature, bias reference and ring as load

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

* BIAS AND REGULATOR
Xbias vdd vss en ib_ss ib_fll ib_ldo vref bias
Xss_diode ib_ss ib_ss vss vss sg13_lv_nmos w=4u l=2u
Xfll_diode ib_fll ib_fll vss vss sg13_lv_nmos w=4u l=2u
Cwire_ib ib_ldo vss 5f ; wire
Cwire_vref vref vss 5f ; wire
Xdut vdda vss ib_ldo vref en fast vreg ldo

* RING LOAD
* The operating point holds the ring at its balanced state, which draws about the mean current
* of the running ring in the same band.
Vctrl_src vctrl_src 0 0.55
Rctrl vctrl_src vctrl 10k
Vband_hi band4 0 {vdd}
Vband_lo band_lo 0 0
Vring vreg vring 0
Xring vring vss vctrl band4 band_lo band_lo band_lo band_lo ck0 ck90 ck180 ck270 vco_ring
Cwire_vreg vreg vss 5f ; wire
Cwire_ck0 ck0 vss 10f ; wire
Cwire_ck90 ck90 vss 10f ; wire
Cwire_ck180 ck180 vss 10f ; wire
Cwire_ck270 ck270 vss 10f ; wire

* The operating point with en high does not converge at ff without a path from every node to
* ground. 10 Gohm loads vreg by 0.1 nA.
.option rshunt=1e10

.control
set num_threads=1

* OVERHEAD AT THE CORNER
* Regulator current from vdda besides the ring, and the bias from vdd (the kit inverters draw
* only leakage).
op
let overhead = (-i(vdda) - i(vring))*v(vdda) - i(vdd)*v(vdd)
if ( overhead > 0 )
  let overhead_mw = overhead*1000
  echo "overhead_mw = $&overhead_mw"
end

* LINE SWEEP AT THE CORNER
dc Vdda 1.425 1.575 0.025
let low = -1
let high = -1
meas dc low min v(vreg) > /dev/null
meas dc high max v(vreg) > /dev/null
meas dc iring avg i(vring) > /dev/null
if ( low > 0.5 & high > 0.5 )
  let err_low = abs(low - 1.2)/1.2*100
  let err_high = abs(high - 1.2)/1.2*100
  let line_err_pct = err_high
  if ( err_low > err_high )
    let line_err_pct = err_low
  end
  let line_mv = (high - low)*1000
  echo "line_err_pct = $&line_err_pct"
  echo "line_mv = $&line_mv"
  echo "vreg_min_v = $&low"
  echo "vreg_max_v = $&high"
  let ring_ma = iring*1000
  echo "ring_ma = $&ring_ma"
end

* TEMPERATURE ENDS AT THE CORNER'S PROCESS
let vreg_t = -1
option temp=-40
op
let vreg_t = v(vreg)
if ( vreg_t > 0.5 )
  echo "vreg_cold_v = $&vreg_t"
end
let vreg_t = -1
option temp=125
op
let vreg_t = v(vreg)
if ( vreg_t > 0.5 )
  echo "vreg_hot_v = $&vreg_t"
end
.endc
.end
