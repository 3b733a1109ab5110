ldo start-up from en with fast, bias and ring as load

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
Vctrl_src vctrl_src 0 0.55
Rctrl vctrl_src vctrl 10k
Vband_hi band4 0 {vdd}
Vband_lo band_lo 0 0
Xring vreg vss vctrl band4 band_lo band_lo band_lo band_lo ck0 ck90 ck180 ck270 vco_ring
Cwire_vreg vreg vss 5f ; wire
Cwire_ck0 ck0 vss 10f ; wire
Cwire_ck90 ck90 vss 10f ; wire
Cwire_ck180 ck180 vss 10f ; wire
Cwire_ck270 ck270 vss 10f ; wire

* reltol 1e-3 moved settle_us by 0.4 ns at tt against 1e-4, inside 1% of the 2 us limit.
.option reltol=1e-3
.option method=trap
.tran 100p 3u

.control
set num_threads=1
run

* FINAL VALUE
* Averaged over the last 100 ns so that the ring's own ripple drops out.
let final = -1
let ten = -1
let tlast = -1
meas tran final avg v(vreg) from=2.9u to=3u > /dev/null
let half = v(vdd)[0]/2
meas tran ten when v(en)=$&half rise=1 > /dev/null
let outside = abs(v(vreg)-final) - 0.02*final
meas tran tlast when outside=0 cross=LAST > /dev/null

* FIGURES
if ( final > 0.5 & ten > 0 & tlast > ten )
  let settle_us = (tlast-ten)*1e6
  echo "settle_us = $&settle_us"
end
if ( final > 0 )
  echo "vreg_v = $&final"
end
.endc
.end
