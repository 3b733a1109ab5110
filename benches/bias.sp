bias currents into their consumer diodes, the reference voltage and start-up time

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven_src en_src 0 pwl(0 0 200n 0 250n {vdd})
Ren en_src en 10k
Cwire_en en vss 5f ; wire

* DEVICE UNDER TEST
Xdut vdd vss en ib_ss ib_fll ib_ldo vref bias

* CONSUMERS
Vss_sense ib_ss ss_diode 0
Vfll_sense ib_fll fll_diode 0
Vldo_sense ib_ldo ldo_diode 0
Xss_diode ss_diode ss_diode vss vss sg13_lv_nmos w=4u l=2u
Xfll_diode fll_diode fll_diode vss vss sg13_lv_nmos w=4u l=2u
Xldo_diode ldo_diode ldo_diode vss vss sg13_hv_nmos w=20u l=2u
Cwire_ss ib_ss vss 5f ; wire
Cwire_fll ib_fll vss 5f ; wire
Cwire_ldo ib_ldo vss 5f ; wire
* The regulator's reference filter charges through vref for tens of microseconds, so every
* figure is read at the end of a 40 us run.
Xref_filter vref ref_filter vss rppd w=0.5u l=2560u
Xref_cap ref_filter vss cap_cmim w=77u l=77u
Cwire_vref vref vss 5f ; wire

.tran 1n 40u

.control
set num_threads=1
run

* CURRENTS AT THE END
let i_ss = -1
let i_fll = -1
let i_ldo = -1
let v_ref = -1
let ten = -1
let t95 = -1
meas tran i_ss avg i(vss_sense) from=38u to=40u > /dev/null
meas tran i_fll avg i(vfll_sense) from=38u to=40u > /dev/null
meas tran i_ldo avg i(vldo_sense) from=38u to=40u > /dev/null
meas tran v_ref avg v(vref) from=38u to=40u > /dev/null
let half = v(vdd)[0]/2
meas tran ten when v(en)=$&half rise=1 > /dev/null
let target = 0.95*i_ldo
meas tran t95 when i(vldo_sense)=$&target rise=1 > /dev/null

* FIGURES
if ( i_ss > 0 )
  let ib_ss_ua = i_ss*1e6
  echo "ib_ss_ua = $&ib_ss_ua"
end
if ( i_fll > 0 )
  let ib_fll_ua = i_fll*1e6
  echo "ib_fll_ua = $&ib_fll_ua"
end
if ( i_ldo > 0 )
  let ib_ldo_ua = i_ldo*1e6
  echo "ib_ldo_ua = $&ib_ldo_ua"
end
if ( v_ref > 0.1 )
  echo "vref_v = $&v_ref"
end
if ( i_ldo > 0 & ten > 0 & t95 > ten )
  let start_us = (t95-ten)*1e6
  echo "start_us = $&start_us"
end
.endc
.end
