sscp gm settings: transconductance for four lengths of the degeneration resistor at the ring's held common mode
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vlow pin 0 0
Xpulinv pul pin vdd vss sg13g2_inv_1
Cwpul pul vss 5f ; wire

* INPUT
* One differential source between two 1 kohm legs to the common mode drives all four copies, so each
* copy sees the same input at its gates.
Vcm cm 0 0.2
Rcmp vs_p cm 1k
Rcmn cm vs_n 1k
Vdiff vs_p vs_n 0
Cwvsp vs_p vss 5f ; wire
Cwvsn vs_n vss 5f ; wire

* FOUR SETTINGS
Iib1 vdd ib1 10u
Iib2 vdd ib2 10u
Iib3 vdd ib3 10u
Iib4 vdd ib4 10u
X120 vdd vss vs_p vs_n pul ib1 en out1 sscp degeneration=120u
X165 vdd vss vs_p vs_n pul ib2 en out2 sscp degeneration=165u
X220 vdd vss vs_p vs_n pul ib3 en out3 sscp degeneration=220u
X330 vdd vss vs_p vs_n pul ib4 en out4 sscp degeneration=330u
Vout1 out1 0 0.55
Vout2 out2 0 0.55
Vout3 out3 0 0.55
Vout4 out4 0 0.55

.control
set num_threads=1
foreach level 0.1 0.2 0.4 0.5 0.6
  if $level = 0.1
    set names = ( gm_l120_cm010_us gm_l165_cm010_us gm_l220_cm010_us gm_l330_cm010_us )
  end
  if $level = 0.2
    set names = ( gm_l120_cm020_us gm_l165_cm020_us gm_l220_cm020_us gm_l330_cm020_us )
  end
  if $level = 0.4
    set names = ( gm_l120_cm040_us gm_l165_cm040_us gm_l220_cm040_us gm_l330_cm040_us )
  end
  if $level = 0.5
    set names = ( gm_l120_cm050_us gm_l165_cm050_us gm_l220_cm050_us gm_l330_cm050_us )
  end
  if $level = 0.6
    set names = ( gm_l120_cm060_us gm_l165_cm060_us gm_l220_cm060_us gm_l330_cm060_us )
  end
  alter vcm dc = $level
  dc vdiff -0.02 0.02 0.02
  if length(v(vs_p)) = 3
    let dv = v(vs_p)[2] - v(vs_n)[2] - v(vs_p)[0] + v(vs_n)[0]
    let g1 = (i(vout1)[2] - i(vout1)[0]) / dv * 1e6
    let g2 = (i(vout2)[2] - i(vout2)[0]) / dv * 1e6
    let g3 = (i(vout3)[2] - i(vout3)[0]) / dv * 1e6
    let g4 = (i(vout4)[2] - i(vout4)[0]) / dv * 1e6
    echo "$names[1] = $&g1"
    echo "$names[2] = $&g2"
    echo "$names[3] = $&g3"
    echo "$names[4] = $&g4"
  else
    quit 1
  end
  destroy all
end
.endc

.end
