* divider: TSPC 2/3 prescaler and program and swallow counter, ratios and div edge delay
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=600e6
.param sone=0
.param szero=0
.param tin={1/fin}

* RING-LIKE SOURCE THROUGH A KIT INVERTER
* The source starts high, so the prescaler clock is low at the operating point. With the clock high the TSPC nodes float and the operating point fails at ss.
Vring ring 0 pulse({vdd} 0 {0.5*tin} {0.3*tin} {0.3*tin} {0.2*tin} {tin})
Vdd vdd 0 {vdd}
Xdrive ck ring vdd 0 sg13g2_inv_2
Cck ck 0 5f ; wire

* DIVIDER
Vs1 s1 0 {sone*vdd}
Vs0 s0 0 {szero*vdd}
Xprescaler vdd 0 ck mc out prescaler
Xcounter vdd 0 out s1 s0 mc div counter
Cout out 0 5f ; wire
Cmc mc 0 5f ; wire

* PFD INPUT AS LOAD
Xload upload uploadn div vdd vdd vdd 0 sg13g2_dfrbp_1
Cdiv div 0 5f ; wire

.option method=trap
* The TSPC nodes float while the clock stands still, so the operating point needs more Newton iterations.
.option itl1=1000
.control
set num_threads=1

let ratio_6 = -1
let ratio_7 = -1
let ratio_8 = -1
let ratio_8_fast = -1
let delay_ps = -1
let nedge = 10
let nskip = 4

* ONE RUN PER RATIO
foreach case 6 7 8 9
  alterparam fin=600e6
  if $case = 6
    alterparam sone=0
    alterparam szero=0
  end
  if $case = 7
    alterparam sone=0
    alterparam szero=1
  end
  if $case = 8
    alterparam sone=1
    alterparam szero=0
  end
  if $case = 9
    alterparam sone=1
    alterparam szero=0
    alterparam fin=1000e6
  end
  reset
  let period = 1/600e6
  if $case = 9
    let period = 1/1000e6
  end
  let tstop = (nskip + nedge + 1) * 8 * period + 20n
  let tstep = period/50
  destroy all
  let good = 0
  tran $&tstep $&tstop 0 $&tstep
  let good = length(v(div)) > 100
  let vth = 0.5*v(vdd)[0]

  * div rising edges after start-up
  let cycles = vector(nedge)
  let k = 0
  while good and k < nedge
    let tprev = -1
    let tnext = -1
    let rprev = nskip + k
    let rnext = nskip + k + 1
    meas tran tprev when v(div)=$&vth rise=$&rprev > /dev/null
    meas tran tnext when v(div)=$&vth rise=$&rnext > /dev/null
    if tprev < 0 or tnext < 0
      let good = 0
    else
      let cycles[k] = (tnext - tprev)/period
    end
    let k = k + 1
  end

  * every period must land on the same whole number of input cycles
  let ratio = -1
  if good
    let whole = floor(cycles[0] + 0.5)
    let k = 0
    while k < nedge
      if abs(cycles[k] - whole) > 0.05
        let good = 0
      end
      let k = k + 1
    end
    if good
      let ratio = mean(cycles)
    end
  end
  if $case = 6
    let ratio_6 = ratio
  end
  if $case = 7
    let ratio_7 = ratio
  end
  if $case = 8
    let ratio_8 = ratio
  end
  if $case = 9
    let ratio_8_fast = ratio
  end

  * ck rising edge that launches the last div edge, found through the prescaler output
  if $case = 8
    if good
      let tout = -1
      let tck = -1
      let tfrom = tnext - 2*period
      meas tran tout when v(out)=$&vth rise=1 from=$&tfrom > /dev/null
      if tout > 0 and tout < tnext
        let tfrom = tout - period
        meas tran tck when v(ck)=$&vth rise=1 from=$&tfrom > /dev/null
        if tck > 0 and tck < tout
          let delay_ps = (tnext - tck)*1e12
        end
      end
    end
  end
end

* FIGURES
if ratio_6 > 0
  echo "ratio_6 = $&ratio_6"
end
if ratio_7 > 0
  echo "ratio_7 = $&ratio_7"
end
if ratio_8 > 0
  echo "ratio_8 = $&ratio_8"
end
if ratio_8_fast > 0
  echo "ratio_8_fast = $&ratio_8_fast"
end
if delay_ps > 0
  echo "delay_ps = $&delay_ps"
end
.endc
.end
