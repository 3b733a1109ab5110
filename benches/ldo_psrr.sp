ldo rejection of a 5 MHz ripple on vdda, ring as load

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* 20 mV peak-to-peak at 5 MHz on vdda from 0.3 us, once the ring has started.
Vdda vdda 0 sin({vdda} 10m 5meg 0.3u)
Vdd vdd 0 {vdd}
Vss vss 0 0

* SEQUENCER SIGNALS
* Regulation from the operating point: en high and fast low, each through two kit inverters.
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

* RING START
* The ring rests balanced in the operating point, so its phases are set apart as it starts.
.ic v(ck0)=1.19 v(ck180)=0 v(ck90)=0.6 v(ck270)=0.6

* The operating point with en high does not converge at ff without a path from every node to
* ground. 10 Gohm loads vreg by 0.1 nA.
.option rshunt=1e10

* reltol 1e-3 moved psrr_db by 0.05 dB at tt against 1e-4, inside 1% of the -33 dB limit.
* A 200 ps step limit moved it by 2.5 dB, so the limit stays at 100 ps.
.option reltol=1e-3
.option method=trap
.tran 100p 2.5u

.control
set num_threads=1
run

* 5 MHZ COMPONENT
* Ten whole ripple cycles from 0.5 us, on a uniform 100 ps grid. The Hann window
* keeps the regulator's slow tail after the ring's start out of the 5 MHz bin. Five
* cycles read up to 0.9 dB away from ten, so the window stays at ten.
linearize v(vreg) v(vdda)
let tend = time[length(time)-1]
let window = (time ge 0.5u) * (time lt 2.5u)
let hann = window * (1 - cos(2*pi*(time-0.5u)/2u))
let wt = 2*pi*5e6*time
let reg_c = mean(v(vreg)*cos(wt)*hann)
let reg_s = mean(v(vreg)*sin(wt)*hann)
let dda_c = mean(v(vdda)*cos(wt)*hann)
let dda_s = mean(v(vdda)*sin(wt)*hann)
let share = mean(hann)
let reg_amp = 2*sqrt(reg_c^2+reg_s^2)/share
let dda_amp = 2*sqrt(dda_c^2+dda_s^2)/share

* FIGURES
* A run that stopped early would cut the window, so it prints nothing.
if ( tend > 2.499u & dda_amp > 5m & reg_amp > 0 )
  let psrr_db = 20*log10(reg_amp/dda_amp)
  echo "psrr_db = $&psrr_db"
end
.endc
.end
