sscp transconductor on the ring: gm, linear range and vctrl spread at the sampler's common mode, charge per pul
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vctrl0=0.55

* SUPPLIES AND BIAS
* vreg comes from a 1.2 V source through 2 ohm and the regulator's 300 pF, as the regulator gives it.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupply vsupply 0 1.2
Rsupply vsupply vreg 2
Creg vreg vss 300p
Iib vdd ib 10u
Ven en 0 {vdd}

* TUNING AND BAND
Vtune vtune 0 {vctrl0}
Rtune vtune vctrl 10k
Ctune vctrl vreg 1.5p
Vband4 band4 0 0
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* RING AND ITS LOADS AS IN THE TOP NETLIST
Xring vreg vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270 vco_ring
Xbuf0 ck0 out0 aux0 vdd vss qbuf
Xbuf90 ck90 out90 aux90 vdd vss qbuf
Xbuf180 ck180 out180 aux180 vdd vss qbuf
Xbuf270 ck270 out270 aux270 vdd vss qbuf
* The contract aux load is one inverter of 1 um and 2 um, written out because qbuf_dummy is not a cell.
XMa0n an0 aux0 vss vss sg13_lv_nmos w=1u l=0.13u
XMa0p an0 aux0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMa180n an180 aux180 vss vss sg13_lv_nmos w=1u l=0.13u
XMa180p an180 aux180 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMa270n an270 aux270 vss vss sg13_lv_nmos w=1u l=0.13u
XMa270p an270 aux270 vdd vdd sg13_lv_pmos w=2u l=0.13u
Can0 an0 vss 5f ; wire
Can180 an180 vss 5f ; wire
Can270 an270 vss 5f ; wire
* Each serializer input is the clock inverter of a kit flip-flop, as in the closed-loop deck.
Xs0 sn0 out0 vdd vss sg13g2_inv_1
Xs90 sn90 out90 vdd vss sg13g2_inv_1
Xs180 sn180 out180 vdd vss sg13g2_inv_1
Xs270 sn270 out270 vdd vss sg13g2_inv_1
Csn0 sn0 vss 3f ; wire
Csn90 sn90 vss 3f ; wire
Csn180 sn180 vss 3f ; wire
Csn270 sn270 vss 3f ; wire
Cw0 ck0 vss 10f ; wire
Cw90 ck90 vss 10f ; wire
Cw180 ck180 vss 10f ; wire
Cw270 ck270 vss 10f ; wire
Cwaux0 aux0 vss 5f ; wire
Cwaux90 aux90 vss 5f ; wire
Cwaux180 aux180 vss 5f ; wire
Cwaux270 aux270 vss 5f ; wire
Cwout0 out0 vss 20f ; wire
Cwout90 out90 vss 20f ; wire
Cwout180 out180 vss 20f ; wire
Cwout270 out270 vss 20f ; wire

* REFERENCE, 75 MHZ THROUGH 50 OHM INTO THE PULSER
Vref source 0 PULSE(0 {vdd} 5n 150p 150p 6.5167n 13.3333n)
Rref source ref_in 50
Xpulser vdd vss ref_in aux90 en ref refb pul pulser
Cwref ref vss 5f ; wire
Cwrefb refb vss 5f ; wire
Cwpul pul vss 5f ; wire

* SAMPLER AND THE TRANSCONDUCTOR UNDER TEST
Xsampler vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n sspd
Cwvsp vs_p vss 5f ; wire
Cwvsn vs_n vss 5f ; wire
Xdut vdd vss vs_p vs_n pul ib en pump sscp
Vpump pump 0 {vctrl0}
Cwpump pump vss 5f ; wire

* TRANSFER COPY
* A second transconductor takes a staircase around the common mode that the sampler gave, with pul held
* high by a kit inverter. Each step lasts 3 ns and is read after 0.7 ns. The copy starts from zero
* without an operating point, so the vctrl staircase at 0.1 V waits 20 ns, and it comes before the
* input staircase, because the copy takes several nanoseconds to leave the clipped state at 0.4 V.
Iibcopy vdd ibcopy 10u
Vcm cm 0 0.2
Rcmp lin_p cm 1k
Rcmn cm lin_n 1k
Vdiff lin_p lin_n PWL(0 0.1 55.0n 0.1 55.2n -0.4 61.0n -0.4 61.2n -0.375 64.0n -0.375 64.2n -0.35
+ 67.0n -0.35 67.2n -0.325 70.0n -0.325 70.2n -0.3 73.0n -0.3 73.2n -0.275 76.0n -0.275 76.2n -0.25
+ 79.0n -0.25 79.2n -0.225 82.0n -0.225 82.2n -0.2 85.0n -0.2 85.2n -0.175 88.0n -0.175 88.2n -0.15
+ 91.0n -0.15 91.2n -0.125 94.0n -0.125 94.2n -0.1 97.0n -0.1 97.2n -0.075 100.0n -0.075
+ 100.2n -0.05 103.0n -0.05 103.2n -0.025 106.0n -0.025 106.2n 0.0 109.0n 0.0 109.2n 0.025
+ 112.0n 0.025 112.2n 0.05 115.0n 0.05 115.2n 0.075 118.0n 0.075 118.2n 0.1 121.0n 0.1 121.2n 0.125
+ 124.0n 0.125 124.2n 0.15 127.0n 0.15 127.2n 0.175 130.0n 0.175 130.2n 0.2 133.0n 0.2 133.2n 0.225
+ 136.0n 0.225 136.2n 0.25 139.0n 0.25 139.2n 0.275 142.0n 0.275 142.2n 0.3 145.0n 0.3 145.2n 0.325
+ 148.0n 0.325 148.2n 0.35 151.0n 0.35 151.2n 0.375 154.0n 0.375 154.2n 0.4 157.0n 0.4)
Cwlinp lin_p vss 5f ; wire
Cwlinn lin_n vss 5f ; wire
Vhigh pin 0 0
Xpulinv pulcopy pin vdd vss sg13g2_inv_1
Cwpulcopy pulcopy vss 5f ; wire
Xcopy vdd vss lin_p lin_n pulcopy ibcopy en out sscp
Vout out 0 PWL(0 0.55 17.0n 0.55 17.2n 0.3 23.0n 0.3 23.2n 0.35 26.0n 0.35 26.2n 0.4 29.0n 0.4
+ 29.2n 0.45 32.0n 0.45 32.2n 0.5 35.0n 0.5 35.2n 0.55 38.0n 0.55 38.2n 0.6 41.0n 0.6 41.2n 0.65
+ 44.0n 0.65 44.2n 0.7 47.0n 0.7 47.2n 0.75 50.0n 0.75 50.2n 0.8 53.0n 0.8 53.2n 0.55)
Cwout out vss 5f ; wire

* Every run starts from these levels without an operating point, because the ring has none to find.
.ic v(vreg)=1.2 v(vctrl)={vctrl0} v(ck0)=1.2 v(ck180)=0 v(ck90)=0.6 v(ck270)=0.6

.option method=trap
* reltol 1e-3 moved gm at tt by at most 0.003 uS and spread by 0.003% against 1e-4, and linear_v not at all.
.option reltol=1e-3

.control
set num_threads=1
tran 1p 2p 0 1p uic
let vsup = v(vdd)[0]
set vsupply = "$&vsup"
destroy all
set failed = 0
set tried = ( )
set ftried = ( )

* Each band is found by a binary search at vctrl 0.55 V, and its reference period is then set to N
* measured ring periods, so every reference edge meets the ring at the same phase.
foreach target 600e6 450e6
  if $target > 500e6
    set ratio = 8
    set names = ( gm_us linear_v spread_pct cm_v gm_pulse_us pul_ratio )
  else
    set ratio = 6
    set names = ( gm_450_us linear_450_v spread_450_pct cm_450_v gm_pulse_450_us pul_450_ratio )
  end

  * BAND SEARCH
  * The 450 MHz search takes a trial that the 600 MHz search has run at the same step from its list
  * instead of running it again.
  set code = 0
  set fband = 0
  set step = 0
  foreach bit 16 8 4 2 1
    let trial = $code + $bit
    let next = $step + 1
    set step = "$&next"
    set tcode = "$&trial"
    set ran = 0
    if $target < 500e6
      if $tried[$step] = $tcode
        set ran = 1
        let freq = $ftried[$step]
      end
    end
    if $ran = 0
      let bit4 = trial ge 16
      let rest = trial - 16 * bit4
      let bit3 = rest ge 8
      let rest = rest - 8 * bit3
      let bit2 = rest ge 4
      let rest = rest - 4 * bit2
      let bit1 = rest ge 2
      let bit0 = rest - 2 * bit1
      let level4 = bit4 * $vsupply
      let level3 = bit3 * $vsupply
      let level2 = bit2 * $vsupply
      let level1 = bit1 * $vsupply
      let level0 = bit0 * $vsupply
      set b4 = "$&level4"
      set b3 = "$&level3"
      set b2 = "$&level2"
      set b1 = "$&level1"
      set b0 = "$&level0"
      alter vband4 dc = $b4
      alter vband3 dc = $b3
      alter vband2 dc = $b2
      alter vband1 dc = $b1
      alter vband0 dc = $b0
      alter @vref[pulse] = [ 0 $vsupply 20n 150p 150p 6.5167n 13.3333n ]
      * The ring's tuning converter settles over the first tens of ns from uic, so the count starts at
      * 25 ns; a 12 ns run read 596 MHz at ss where the settled ring runs at 504 MHz.
      tran 30p 40n 0 30p uic
      let nt = length(time)
      let freq = 0
      if nt > 100
        let index = vector(nt)
        let xd = v(ck0) - v(ck180)
        let xup = xd gt 0
        let xedge = xup[1, nt - 1] * (1 - xup[0, nt - 2]) * (time[1, nt - 1] gt 25e-9)
        let count = (mean(xedge) * length(xedge))
        let ilast = vecmax(xedge * index[1, nt - 1]) + 1
        let xfirst = xedge * (time[1, nt - 1] lt 27e-9)
        let ifirst = vecmax(xfirst * index[1, nt - 1]) + 1
        let nfirst = (mean(xedge * (time[1, nt - 1] le time[ifirst])) * (nt - 1))
        if count > 2 and ilast > ifirst
          let freq = (count - nfirst) / (time[ilast] - time[ifirst])
        end
      end
      set fstr = "$&freq"
      if $target > 500e6
        set tried = ( $tried $tcode )
        set ftried = ( $ftried $fstr )
      end
    end
    if freq > 0 and freq <= $target
      let codenew = trial
      set code = "$&codenew"
      set fband = "$&freq"
    end
    destroy all
  end

  * SET THE BAND FOUND
  let bit4 = $code ge 16
  let rest = $code - 16 * bit4
  let bit3 = rest ge 8
  let rest = rest - 8 * bit3
  let bit2 = rest ge 4
  let rest = rest - 4 * bit2
  let bit1 = rest ge 2
  let bit0 = rest - 2 * bit1
  let level4 = bit4 * $vsupply
  let level3 = bit3 * $vsupply
  let level2 = bit2 * $vsupply
  let level1 = bit1 * $vsupply
  let level0 = bit0 * $vsupply
  set b4 = "$&level4"
  set b3 = "$&level3"
  set b2 = "$&level2"
  set b1 = "$&level1"
  set b0 = "$&level0"
  alter vband4 dc = $b4
  alter vband3 dc = $b3
  alter vband2 dc = $b2
  alter vband1 dc = $b1
  alter vband0 dc = $b0

  * PILOT, RING PERIOD AND PHASE WITH THE REFERENCE RUNNING
  * The reference runs at N free-running periods. The crossings at the first edge's lead give the
  * period with the sampler's kicks in it and the phase from which the placed runs start.
  set tring = 0
  if $fband > 0
    let tref = $ratio / $fband
    let width = tref / 2 - 150e-12
    set tref = "$&tref"
    set width = "$&width"
    alter @vref[pulse] = [ 0 $vsupply 10n 150p 150p $width $tref ]
    let tstop = 10e-9 + 4.6 * tref
    set tstop = "$&tstop"
    tran 30p $tstop 0 30p uic
    let nt = length(time)
    if nt > 100
      let index = vector(nt)
      let xd = v(ck0) - v(ck180)
      let xup = xd gt 0
      let xedge = xup[1, nt - 1] * (1 - xup[0, nt - 2])
      let up = v(ref) gt $vsupply / 2
      let redge = up[1, nt - 1] * (1 - up[0, nt - 2])
      let tcross = vector(5)
      let tedge = vector(5)
      let found = 0
      let lead = 0
      foreach edge 0 1 2 3 4
        let tguess = 10e-9 + $edge * tref
        let win = redge * (time[1, nt - 1] gt tguess) * (time[1, nt - 1] lt tguess + 1e-9)
        let ir = vecmax(win * index[1, nt - 1]) + 1
        if ir > 2
          let tr = time[ir - 1] + ($vsupply / 2 - v(ref)[ir - 1]) * (time[ir] - time[ir - 1]) / (v(ref)[ir] - v(ref)[ir - 1])
          let tc = tr - lead
          let xwin = xedge * (time[1, nt - 1] gt tc - 0.5 / $fband) * (time[1, nt - 1] le tc + 0.5 / $fband)
          let ix = vecmax(xwin * index[1, nt - 1]) + 1
          if ix > 2
            let tcross[$edge] = time[ix - 1] - xd[ix - 1] * (time[ix] - time[ix - 1]) / (xd[ix] - xd[ix - 1])
            let tedge[$edge] = tr
            let found = found + 1
            if $edge = 0
              let slope = (xd[ix] - xd[ix - 1]) / (time[ix] - time[ix - 1])
              let lead = tr - tcross[0]
            end
          end
        end
      end
      if found = 5
        let period = (tcross[4] - tcross[0]) / (4 * $ratio)
        let delay = tedge[0] - 10e-9
        let first = tcross[0]
        set tring = "$&period"
        set tcross = "$&first"
        set slope = "$&slope"
        set delay = "$&delay"
      end
    end
    destroy all
  end
  if $tring = 0
    set failed = 1
    echo "failure: no ring period in band $code"
    break
  end

  * PLACED RUNS
  * Run 0 puts ref on the rising crossing of ck0 over ck180. Run 1 moves it by what the pilot's slope
  * says gives a held difference near 0.1 V, inside the linear range, and gives the common mode.
  let tref = $ratio * $tring
  let width = tref / 2 - 150e-12
  set tref = "$&tref"
  set width = "$&width"
  set cm = 0
  set held = 0
  foreach run 0 1
    let tstart = $tcross - $delay
    if $run = 1
      let tstart = tstart + (0.1 - $held) / $slope
    end
    set tstart = "$&tstart"
    alter @vref[pulse] = [ 0 $vsupply $tstart 150p 150p $width $tref ]
    let tstop = tstart + 5 * tref
    set tstop = "$&tstop"
    tran 30p $tstop 0 30p uic
    let nt = length(time)
    set cm = 0
    if nt > 100
      let index = vector(nt)
      let up = v(ref) gt $vsupply / 2
      let redge = up[1, nt - 1] * (1 - up[0, nt - 2])
      let tguess = tstart + 4 * tref
      let win = redge * (time[1, nt - 1] gt tguess) * (time[1, nt - 1] lt tguess + 1e-9)
      let ir = vecmax(win * index[1, nt - 1]) + 1
      if ir > 2
        let tr = time[ir]
        let pon = (v(pul) gt $vsupply / 2) * (time ge tr) * (time lt tr + 3 * $tring)
        let cycle = (time ge tr) * (time lt tr + tref - 0.5e-9)
        let spw = integ(pon)
        let sd = integ((v(vs_p) - v(vs_n)) * pon)
        let sm = integ((v(vs_p) + v(vs_n)) / 2 * pon)
        let sq = integ(i(vpump) * cycle)
        if spw[nt - 1] > 0.5 * $tring
          let hk = sd[nt - 1] / spw[nt - 1]
          let common = sm[nt - 1] / spw[nt - 1]
          let pw = spw[nt - 1]
          set width$run = "$&pw"
          let pulratio = spw[nt - 1] / $tring
          let charge = sq[nt - 1]
          set charge$run = "$&charge"
          set held$run = "$&hk"
          set held = "$&hk"
          set cm = "$&common"
          set pulratio = "$&pulratio"
        end
      end
    end
    destroy all
    if $cm = 0
      break
    end
  end
  if $cm = 0
    set failed = 1
    echo "failure: no held common mode in band $code"
    break
  end
  * The charge of run 0 is taken off, with the pul edges' own injection in it.
  let gmpulse = ($charge1 - $charge0) / (($held1 - $held0) * $width1) * 1e6
  set gmpulse = "$&gmpulse"

  * STAIRCASES ON THE COPY
  * The ring and the reference are stopped for this run because only the copy is read, and with nothing
  * else moving the steps allow 100 ps.
  alter vcm dc = $cm
  alter vsupply dc = 0
  alter @vref[pulse] = [ 0 0 5n 150p 150p 6.5167n 13.3333n ]
  tran 20p 157n 0 100p uic
  alter vsupply dc = 1.2
  let nt = length(time)
  if nt < 100
    set failed = 1
    break
  end
  let current = vector(33)
  let input = vector(33)
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let w = (time ge (58e-9 + $step * 3e-9 + 0.7e-9)) * (time lt (58e-9 + $step * 3e-9 + 2.9e-9))
    let sw = integ(w)
    let si = integ(i(vout) * w)
    let sv = integ((v(lin_p) - v(lin_n)) * w)
    let current[$step] = si[nt - 1] / sw[nt - 1]
    let input[$step] = sv[nt - 1] / sw[nt - 1]
  end
  let window = vector(11)
  foreach step 0 1 2 3 4 5 6 7 8 9 10
    let w = (time ge (20e-9 + $step * 3e-9 + 0.7e-9)) * (time lt (20e-9 + $step * 3e-9 + 2.9e-9))
    let sw = integ(w)
    let si = integ(i(vout) * w)
    let window[$step] = si[nt - 1] / sw[nt - 1]
  end

  * FIGURES
  let i0 = current[16]
  let gm = (current[17] - current[15]) / (input[17] - input[15])
  let lin = 0
  let k = 1
  let go = 1
  while go > 0.5
    let vup = input[16 + k]
    let vdn = input[16 - k]
    let eup = abs(current[16 + k] - i0 - gm * vup) / abs(gm * vup)
    let edn = abs(current[16 - k] - i0 - gm * vdn) / abs(gm * vdn)
    if eup > 0.1 or edn > 0.1
      let go = 0
    else
      let lin = abs(vup)
      let k = k + 1
      if k > 16
        let go = 0
      end
    end
  end
  let imid = window[5]
  let spread = 100 * vecmax(abs(window - imid)) / abs(imid)
  if gm <= 0 or imid <= 0
    set failed = 1
    echo "failure: the copy's current has the wrong sign in band $code"
    destroy all
    break
  end
  let gmus = gm * 1e6
  echo "$names[1] = $&gmus"
  echo "$names[2] = $&lin"
  echo "$names[3] = $&spread"
  echo "$names[4] = $cm"
  echo "$names[5] = $gmpulse"
  echo "$names[6] = $pulratio"
  destroy all
end
if $failed = 1
  quit 1
end
.endc

.end
