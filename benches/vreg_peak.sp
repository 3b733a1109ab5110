ldo peak from enable with fast start, ring at its lightest and at full load

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdda vdda 0 {vdda}
Vdd vdd 0 {vdd}
Vss vss 0 0

* SEQUENCER SIGNALS
* en rises at 100 ns and fast falls 1 us later, each through two kit inverters.
Ven_src en_src 0 pwl(0 0 100n 0 150n {vdd})
Xen_a en_b en_src vdd vss sg13g2_inv_1
Xen_b en en_b vdd vss sg13g2_inv_1
Vfast_src fast_src 0 pwl(0 0 100n 0 150n {vdd} 1.1u {vdd} 1.15u 0)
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
* Band 0 at the top of the tuning window is the ring's lightest load. The second run sets
* band4 and band3 (band 24) for full load.
Vctrl_src vctrl_src 0 0.8
Rctrl vctrl_src vctrl 10k
.param full=0
Vband4 band4 0 {vdd*full}
Vband3 band3 0 {vdd*full}
Vband_lo band_lo 0 0
Vring vreg vring 0
Xring vring vss vctrl band4 band3 band_lo band_lo band_lo ck0 ck90 ck180 ck270 vco_ring
Cwire_vreg vreg vss 5f ; wire
Cwire_ck0 ck0 vss 10f ; wire
Cwire_ck90 ck90 vss 10f ; wire
Cwire_ck180 ck180 vss 10f ; wire
Cwire_ck270 ck270 vss 10f ; wire

* reltol 1e-3 read peak_v 1.30105 V and peak_full_v 1.29187 V at tt, as 1e-4 did to the last digit.
.option reltol=1e-3
.option method=trap

.control
set num_threads=1
let peak_light_v = -1
let peak_full_v = -1

* LIGHT LOAD
tran 100p 2u
let peak = -1
let iload = -1
meas tran peak max v(vreg) from=0 to=2u > /dev/null
meas tran iload avg i(vring) from=1.9u to=2u > /dev/null
if ( peak > 0.5 & iload > 0 )
  let peak_light_v = peak
  let light_ma = iload*1000
  echo "peak_light_v = $&peak_light_v"
  echo "light_ma = $&light_ma"
end

* FULL LOAD
alterparam full=1
reset
tran 100p 2u
let peak = -1
let iload = -1
meas tran peak max v(vreg) from=0 to=2u > /dev/null
meas tran iload avg i(vring) from=1.9u to=2u > /dev/null
if ( peak > 0.5 & iload > 0 )
  let peak_full_v = peak
  let full_ma = iload*1000
  echo "peak_full_v = $&peak_full_v"
  echo "full_ma = $&full_ma"
end

* WORST OF THE TWO
if ( peak_light_v > 0.5 & peak_full_v > 0.5 )
  let peak_v = peak_light_v
  if ( peak_full_v > peak_v )
    let peak_v = peak_full_v
  end
  echo "peak_v = $&peak_v"
end
.endc
.end
