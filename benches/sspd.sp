sspd sub-sampling detector: gain at the lock point, offset and droop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vreg={0.8*vdda} tring=1.6667n tref=13.3333n tedge=0.5n
.param tring0=1n

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vreg vreg 0 {vreg}
Iib vdd ib 10u
Ven en 0 {vdd}

* RING-LIKE PHASES
* Trapezoids through 3 kohm give the ring's edges and its output impedance. ck90 lags ck0.
Vr0 r0 0 PULSE(0 {vreg} {tring0} {tedge} {tedge} {tring/2-tedge} {tring})
Vr90 r90 0 PULSE(0 {vreg} {tring0+tring/4} {tedge} {tedge} {tring/2-tedge} {tring})
Vr180 r180 0 PULSE(0 {vreg} {tring0+tring/2} {tedge} {tedge} {tring/2-tedge} {tring})
Vr270 r270 0 PULSE(0 {vreg} {tring0+3*tring/4} {tedge} {tedge} {tring/2-tedge} {tring})
Rr0 r0 ck0 3k
Rr90 r90 ck90 3k
Rr180 r180 ck180 3k
Rr270 r270 ck270 3k
Cck0 ck0 vss 10f ; wire
Cck90 ck90 vss 10f ; wire
Cck180 ck180 vss 10f ; wire
Cck270 ck270 vss 10f ; wire

* BUFFERS ON THE PHASES
Xq0 ck0 q0 a0 vdd vss qbuf
Xq90 ck90 q90 a90 vdd vss qbuf
Xq180 ck180 q180 a180 vdd vss qbuf
Xq270 ck270 q270 a270 vdd vss qbuf
Xf0 f0 f0n q0 vss vdd vdd vss sg13g2_dfrbp_1
Xf90 f90 f90n q90 vss vdd vdd vss sg13g2_dfrbp_1
Xf180 f180 f180n q180 vss vdd vdd vss sg13g2_dfrbp_1
Xf270 f270 f270n q270 vss vdd vdd vss sg13g2_dfrbp_1
Cq0 q0 vss 20f ; wire
Cq90 q90 vss 20f ; wire
Cq180 q180 vss 20f ; wire
Cq270 q270 vss 20f ; wire
XMa0n an0 a0 vss vss sg13_lv_nmos w=1u l=0.13u
XMa0p an0 a0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMa90n an90 a90 vss vss sg13_lv_nmos w=1u l=0.13u
XMa90p an90 a90 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMa180n an180 a180 vss vss sg13_lv_nmos w=1u l=0.13u
XMa180p an180 a180 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMa270n an270 a270 vss vss sg13_lv_nmos w=1u l=0.13u
XMa270p an270 a270 vdd vdd sg13_lv_pmos w=2u l=0.13u

* REFERENCE, 75 MHZ THROUGH 50 OHM AND KIT INVERTERS
* ref and refb come from opposite sources through equal chains, so their edges line up.
Vrefa sa 0 PULSE({vdd} 0 2n 150p 150p {tref/2-150p} {tref})
Vrefb sb 0 PULSE(0 {vdd} 2n 150p 150p {tref/2-150p} {tref})
Rsa sa ina 50
Rsb sb inb 50
Xia1 ma ina vdd vss sg13g2_inv_1
Xia2 ref ma vdd vss sg13g2_inv_4
Xib1 mb inb vdd vss sg13g2_inv_1
Xib2 refb mb vdd vss sg13g2_inv_4
Cref ref vss 10f ; wire
Crefb refb vss 10f ; wire

* DETECTOR AND ITS TRANSCONDUCTOR
Xdut vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n sspd
Cvsp vs_p vss 5f ; wire
Cvsn vs_n vss 5f ; wire
Xgm vdd vss vs_p vs_n vss ib en vctrl sscp
Vctl vctrl 0 0.55

.option method=trap

.control
set num_threads=1

* PILOT, FINDS THE SKEW OF THE REFERENCE EDGE FROM THE CROSSING
* Crossings and averages are read from the vectors, since every printed line is taken as a figure.
tran 2p 72n 0 5p
let nt = length(time)
if nt < 100
  quit 1
end
let vsup = v(vdd)[0]
let index = vector(nt)
let up = v(ref) gt vsup / 2
let edge = up[1, nt - 1] * (1 - up[0, nt - 2]) * (time[1, nt - 1] gt 57e-9) * (time[1, nt - 1] lt 67e-9)
let ir = vecmax(edge * index[1, nt - 1]) + 1
let xd = v(ck0) - v(ck180)
let xup = xd gt 0
let xedge = xup[1, nt - 1] * (1 - xup[0, nt - 2]) * (time[1, nt - 1] gt time[ir] - 0.8333e-9) * (time[1, nt - 1] lt time[ir] + 0.8333e-9)
let ix = vecmax(xedge * index[1, nt - 1]) + 1
if ir < 3 or ix < 3
  quit 1
end
let tr = time[ir - 1] + (vsup / 2 - v(ref)[ir - 1]) * (time[ir] - time[ir - 1]) / (v(ref)[ir] - v(ref)[ir - 1])
let tx = time[ix - 1] - xd[ix - 1] * (time[ix] - time[ix - 1]) / (xd[ix] - xd[ix - 1])
let skew = tr - tx
set vsupply = "$&vsup"
set skew = "$&skew"
set slope = 0
set ok = 0

* HELD DIFFERENCE AGAINST OFFSET
* Runs 0 and 1 sit at the ring crossing and 20 ps before it, and give the offset. Runs 2 and 3
* sit 10 ps either side of the estimated lock point, where the held difference is zero.
set toff0 = 0
set toff1 = -20e-12
foreach k 0 1 2 3
  if $k = 2
    let slope = ($held0 - $held1) / 20e-12
    let tlock = 0
    if slope > 0
      let tlock = -$held0 / slope
    end
    let t2 = tlock - 10e-12
    let t3 = tlock + 10e-12
    set slope = "$&slope"
    set toff2 = "$&t2"
    set toff3 = "$&t3"
  end
  set toff = $toff0
  if $k = 1
    set toff = $toff1
  end
  if $k = 2
    set toff = $toff2
  end
  if $k = 3
    set toff = $toff3
  end
  let tstart = 2e-9 + $toff - $skew
  set tstartv = "$&tstart"
  alter @vrefa[pulse] = [ $vsupply 0 $tstartv 150p 150p 6.5167n 13.3333n ]
  alter @vrefb[pulse] = [ 0 $vsupply $tstartv 150p 150p 6.5167n 13.3333n ]
  tran 2p 72n 0 5p
  let nt = length(time)
  set held$k = 0
  set droop$k = 0
  if nt > 100
    let index = vector(nt)
    let up = v(ref) gt $vsupply / 2
    let edge = up[1, nt - 1] * (1 - up[0, nt - 2]) * (time[1, nt - 1] gt 57e-9) * (time[1, nt - 1] lt 67e-9)
    let ir = vecmax(edge * index[1, nt - 1]) + 1
    if ir > 2 and time[nt - 1] > 71.9e-9
      let tr = time[ir]
      let diff = v(vs_p) - v(vs_n)
      let early = (time ge tr + 0.42e-9) * (time lt tr + 2.0867e-9)
      let late = (time ge tr + 4.6e-9) * (time lt tr + 6.2667e-9)
      let searly = integ(diff * early)
      let slate = integ(diff * late)
      let tearly = integ(early)
      let tlate = integ(late)
      let hk = searly[nt - 1] / tearly[nt - 1]
      let dk = slate[nt - 1] / tlate[nt - 1] - hk
      set held$k = "$&hk"
      set droop$k = "$&dk"
      let okn = $ok + 1
      set ok = "$&okn"
    end
  end
end

* FIGURES
if $ok = 4 and $slope > 0
  let wring = 2 * 3.14159265 / 1.6667e-9
  let kpd_v_per_rad = ($held3 - $held2) / (20e-12 * wring)
  let offset_mv = $held0 * 1e3
  let droops = abs(vector(4))
  let droops[0] = abs($droop0)
  let droops[1] = abs($droop1)
  let droops[2] = abs($droop2)
  let droops[3] = abs($droop3)
  let droop_mv = vecmax(droops) * 1e3
  echo "kpd_v_per_rad = $&kpd_v_per_rad"
  echo "offset_mv = $&offset_mv"
  echo "droop_mv = $&droop_mv"
end
.endc

.end
