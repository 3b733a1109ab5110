* divider: TSPC 2/3 prescaler and program and swallow counter, ratios and div edge delay
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/qbuf.spice

.param fin=600e6
.param nskip=1
.param nedge=3
.param lead=1
.param span={(nskip + nedge + 1)/fin}
.param edge=50p
.param seven={(lead + 6)*span}
.param eight={seven + 7*span}

* RING-LIKE SOURCE THROUGH THE RING'S OWN BUFFER
* The prescaler is clocked by aux of ck0's qbuf, so the bench drives it from a qbuf too, with the loaded
* ring's levels at its fastest point (0.23 to 1.10 V at ff, 0.32 to 1.09 V at tt). A sine starts at its
* mean, so the buffer's coupling capacitor is charged to its running level from the first cycle.
Vring ring 0 sin(0.68 0.42 {fin})
Vdd vdd 0 {vdd}
Xbuf ring serial ck vdd 0 qbuf
Xserializer sclk serial vdd 0 sg13g2_inv_1
Csclk sclk 0 3f ; wire
Cserial serial 0 20f ; wire
Cck ck 0 5f ; wire

* DIVIDER
* The ratio steps from 6 to 7 to 8 inside one run, nskip + nedge + 1 div periods apart, after a lead of
* lead such periods for the start-up.
Vs1 s1 0 pwl(0 0 {eight} 0 {eight + edge} {vdd})
Vs0 s0 0 pwl(0 0 {seven} 0 {seven + edge} {vdd} {eight} {vdd} {eight + edge} 0)
Xprescaler vdd 0 ck mc out prescaler
Xcounter vdd 0 out s1 s0 mc div counter
Cout out 0 5f ; wire
Cmc mc 0 5f ; wire

* PFD INPUT AS LOAD
Xload upload uploadn div vdd vdd vdd 0 sg13g2_dfrbp_1
Cdiv div 0 5f ; wire

.option method=trap
* At ff, reltol 1e-3 with 25 steps a cycle gave every ratio as reltol 1e-4 with 50 did, and took 39 s against 91.
.option reltol=1e-3
* aux rests high at DC, and with the prescaler clock high the TSPC nodes float. The operating point
* needs the 10 Gohm shunt and more Newton iterations.
.option rshunt=1e10
.option itl1=1000
.control
set num_threads=1

let ratio_6 = -1
let ratio_7 = -1
let ratio_8 = -1
let ratio_8_fast = -1
let ratio_6_1000 = -1
let ratio_7_1000 = -1
let ratio_6_top = -1
let ratio_7_top = -1
let ratio_8_top = -1
let delay_ps = -1
let nskip = 1
let nedge = 3
let lead = 1

* ONE RUN PER RATE
* 600 MHz is the 600 MHz band and 1000 MHz the top of the band search. In band 31 with vctrl pulled to
* ground the loaded ring runs at most 985 MHz at ss and 1480 MHz at ff, so 1000 MHz covers ss and 1500 MHz
* tt and ff. At ss the buffer cannot follow 1500 MHz, and the measures of that run find no div edge.
foreach rate 600e6 1000e6 1500e6
  alterparam fin=$rate
  reset
  let period = 1/$rate
  let span = (nskip + nedge + 1)*period
  let tstop = (lead + 6 + 7 + 8)*span
  let tstep = period/25
  destroy all
  tran $&tstep $&tstop 0 $&tstep
  let vth = 0.5*v(vdd)[0]
  let good = length(v(div)) > 100

  * N = 6, 7 and 8 in turn
  let ratio6 = -1
  let ratio7 = -1
  let ratio8 = -1
  let n = 6
  while n <= 8
    let tfrom = (lead + (n - 6)*(n + 5)/2)*span
    let tend = tfrom + n*span
    let okay = good

    * div rising edges after the ratio has settled, each period a whole number of input cycles
    let cycles = vector(nedge)
    let k = 0
    while okay and k < nedge
      let tprev = -1
      let tnext = -1
      let rprev = nskip + k
      let rnext = nskip + k + 1
      meas tran tprev when v(div)=$&vth rise=$&rprev from=$&tfrom > /dev/null
      meas tran tnext when v(div)=$&vth rise=$&rnext from=$&tfrom > /dev/null
      if tprev < 0 or tnext < 0 or tnext > tend
        let okay = 0
      else
        let cycles[k] = (tnext - tprev)/period
      end
      let k = k + 1
    end
    let ratio = -1
    if okay
      let whole = floor(cycles[0] + 0.5)
      let k = 0
      while k < nedge
        if abs(cycles[k] - whole) > 0.05
          let okay = 0
        end
        let k = k + 1
      end
      if okay
        let ratio = whole
      end
    end
    if n = 6
      let ratio6 = ratio
    end
    if n = 7
      let ratio7 = ratio
    end
    if n = 8
      let ratio8 = ratio
    end

    * ck rising edge that launches the last div edge at 1000 MHz and N = 8, found through the prescaler output
    if n = 8 and $rate = 1000e6 and okay
      let tout = -1
      let tck = -1
      let tback = tnext - 2*period
      meas tran tout when v(out)=$&vth rise=1 from=$&tback > /dev/null
      if tout > 0 and tout < tnext
        let tback = tout - period
        meas tran tck when v(ck)=$&vth rise=1 from=$&tback > /dev/null
        if tck > 0 and tck < tout
          let delay_ps = (tnext - tck)*1e12
        end
      end
    end
    let n = n + 1
  end

  if $rate = 600e6
    let ratio_6 = ratio6
    let ratio_7 = ratio7
    let ratio_8 = ratio8
  end
  if $rate = 1000e6
    let ratio_6_1000 = ratio6
    let ratio_7_1000 = ratio7
    let ratio_8_fast = ratio8
  end
  if $rate = 1500e6
    let ratio_6_top = ratio6
    let ratio_7_top = ratio7
    let ratio_8_top = ratio8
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
if ratio_6_1000 > 0
  echo "ratio_6_1000 = $&ratio_6_1000"
end
if ratio_7_1000 > 0
  echo "ratio_7_1000 = $&ratio_7_1000"
end
if ratio_6_top > 0
  echo "ratio_6_top = $&ratio_6_top"
end
if ratio_7_top > 0
  echo "ratio_7_top = $&ratio_7_top"
end
if ratio_8_top > 0
  echo "ratio_8_top = $&ratio_8_top"
end
if delay_ps > 0
  echo "delay_ps = $&delay_ps"
end
.endc
.end
