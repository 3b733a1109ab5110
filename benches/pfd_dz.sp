PFD and dead-zone pump: silent window, reset pulse, pump current and charge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap
* reltol 1e-3 moved the charges by 0.015 fC and spread_pct by 0.0004 at tt against 1e-4, and
* the windows not at all.
.option reltol=1e-3

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS CURRENT
* ib is fed through a PMOS mirror like the bias block's output, not by a bare current
* source, which let the ib node run off to nan during the operating point at ss, -40 C.
Iref pref 0 10u
XMBREF pref pref vdd vdd sg13_lv_pmos w=4u l=1u
XMBOUT ib pref vdd vdd sg13_lv_pmos w=4u l=1u
Cib ib 0 5f ; wire

* CONTROLS
Ven en 0 {vdd}
Vdz dz 0 {vdd}

* CLOCKS
* The lagging clock's source delay is moved by alter in the sweep below.
Vrefsrc refsrc 0 pulse(0 {vdd} 2n 100p 100p 6.567n 13.333n)
Vdivsrc divsrc 0 pulse(0 {vdd} 2n 100p 100p 6.567n 13.333n)
XREF1 refb refsrc vdd vss sg13g2_inv_1
XREF2 ref refb vdd vss sg13g2_inv_2
XDIV1 divb divsrc vdd vss sg13g2_inv_1
XDIV2 div divb vdd vss sg13g2_inv_2
Cref ref 0 5f ; wire
Cdiv div 0 5f ; wire

* DEVICE UNDER TEST
XPFD vdd vss ref div up dn pfd
XDZ vdd vss up dn en dz ib vpump fire dzpump
Cup up 0 5f ; wire
Cdn dn 0 5f ; wire
Cfire fire 0 5f ; wire
XFIRELOAD firen fire vdd vss sg13g2_inv_1

* START STATE
* The flip-flops start cleared. Without this hint the operating point at ss, -40 C and
* 1.14 V failed with every stepping method.
.nodeset v(up)=0 v(dn)=0

* VCTRL HELD
Vsense vpump vhold 0
Vhold vhold 0 0.55

.control
set num_threads=1

* Every vector that outlives one analysis is declared in the const plot. Old plots are
* destroyed before each run, so a run that stops early leaves no stale data behind. A run
* also fails if up or dn does not swing rail to rail, which catches a PFD left stuck.
setplot const
let vs = 0
let half = 0
let period = 13.333e-9
let base = 2e-9
let tstop = base + 2 * period + 5e-9
let qstart = base + period - 1e-9
let qstop = base + 2 * period - 1e-9
let q = 0
let loud = 1
let wup = 0
let wdn = 0
let silent = 5e-15
let tend = 0
let uplow = 0
let uphigh = 0
let dnlow = 0
let dnhigh = 0
let failures = 0
let lag = 0
let istart = base + period + 2e-9
let istop = base + period + 5e-9
let vlist = vector(3)
let isink = vector(3)
let isource = vector(3)
let vh = 0
let k = 0
let spread = 0
let window = vector(2)
let side = 0
let skew = 0
let step = 0
let last = 0
let searching = 0
let reset_ps = -1
let up_charge_fc = 0
let dn_charge_fc = 0
let ipump_ua = -1
let ipump_up_ua = -1
let ipump_dn_ua = -1
let spread_pct = -1
let window_lead_ns = 0
let window_lag_ns = 0

* RESET PULSE, dz low, zero skew
* The width is the time spent above half supply, read on a 1 ps grid made by linearize.
* This run alone keeps reltol 1e-4, because 1e-3 moved reset_ps by 2 ps, 1% of its limit.
alter @vdz[dc] = 0
destroy all
option reltol=1e-4
tran 1p $&tstop 0 20p
option reltol=1e-3
let vs = v(vdd)[0]
let half = vs / 2
let tend = 0
let uplow = 1
let uphigh = 0
let dnlow = 1
let dnhigh = 0
let tend = time[length(time) - 1]
let uplow = vecmin(v(up)) / vs
let uphigh = vecmax(v(up)) / vs
let dnlow = vecmin(v(dn)) / vs
let dnhigh = vecmax(v(dn)) / vs
if tend < tstop - 1e-12
  let failures = failures + 1
end
if uplow > 0.1 or dnlow > 0.1 or uphigh < 0.9 or dnhigh < 0.9
  let failures = failures + 1
end
linearize v(up) v(dn)
let gate = (time ge qstart) * (time lt qstop)
let area = integ((v(up) gt half) * gate)
let wup = area[length(area) - 1]
let area = integ((v(dn) gt half) * gate)
let wdn = area[length(area) - 1]
let reset_ps = (wup + wdn) / 2 * 1e12

* CHARGE FOR 4 NS OF LEAD AND LAG, dz low
let lag = base + 4e-9
alter @vdivsrc[pulse] = [ 0 $&vs $&lag 100p 100p 6.567n 13.333n ]
destroy all
tran 5p $&tstop 0 20p
let tend = 0
let uplow = 1
let uphigh = 0
let dnlow = 1
let dnhigh = 0
let tend = time[length(time) - 1]
let uplow = vecmin(v(up)) / vs
let uphigh = vecmax(v(up)) / vs
let dnlow = vecmin(v(dn)) / vs
let dnhigh = vecmax(v(dn)) / vs
if tend < tstop - 1e-12
  let failures = failures + 1
end
if uplow > 0.1 or dnlow > 0.1 or uphigh < 0.9 or dnhigh < 0.9
  let failures = failures + 1
end
let area = integ(i(vsense) * (time ge qstart) * (time lt qstop))
let up_charge_fc = area[length(area) - 1] * 1e15
alter @vdivsrc[pulse] = [ 0 $&vs $&base 100p 100p 6.567n 13.333n ]
alter @vrefsrc[pulse] = [ 0 $&vs $&lag 100p 100p 6.567n 13.333n ]
destroy all
tran 5p $&tstop 0 20p
let tend = 0
let uplow = 1
let uphigh = 0
let dnlow = 1
let dnhigh = 0
let tend = time[length(time) - 1]
let uplow = vecmin(v(up)) / vs
let uphigh = vecmax(v(up)) / vs
let dnlow = vecmin(v(dn)) / vs
let dnhigh = vecmax(v(dn)) / vs
if tend < tstop - 1e-12
  let failures = failures + 1
end
if uplow > 0.1 or dnlow > 0.1 or uphigh < 0.9 or dnhigh < 0.9
  let failures = failures + 1
end
let area = integ(i(vsense) * (time ge qstart) * (time lt qstop))
let dn_charge_fc = area[length(area) - 1] * 1e15
alter @vrefsrc[pulse] = [ 0 $&vs $&base 100p 100p 6.567n 13.333n ]

* PUMP CURRENT OVER VCTRL, dz low
* 6 ns of skew leaves a plateau of one pump alone, averaged from 2 to 5 ns after the leading edge.
let lag = base + 6e-9
let vlist[0] = 0.55
let vlist[1] = 0.3
let vlist[2] = 0.8
let k = 0
while k < 3
  let vh = vlist[k]
  alter @vhold[dc] = $&vh
  alter @vdivsrc[pulse] = [ 0 $&vs $&lag 100p 100p 6.567n 13.333n ]
  destroy all
  tran 5p $&tstop 0 20p
  let tend = 0
  let uplow = 1
  let uphigh = 0
  let dnlow = 1
  let dnhigh = 0
  let tend = time[length(time) - 1]
  let uplow = vecmin(v(up)) / vs
  let uphigh = vecmax(v(up)) / vs
  let dnlow = vecmin(v(dn)) / vs
  let dnhigh = vecmax(v(dn)) / vs
  if tend < tstop - 1e-12
    let failures = failures + 1
  end
  if uplow > 0.1 or dnlow > 0.1 or uphigh < 0.9 or dnhigh < 0.9
    let failures = failures + 1
  end
  let area = integ(i(vsense) * (time ge istart) * (time lt istop))
  let isink[k] = -area[length(area) - 1] / (istop - istart)
  alter @vdivsrc[pulse] = [ 0 $&vs $&base 100p 100p 6.567n 13.333n ]
  alter @vrefsrc[pulse] = [ 0 $&vs $&lag 100p 100p 6.567n 13.333n ]
  destroy all
  tran 5p $&tstop 0 20p
  let tend = 0
  let uplow = 1
  let uphigh = 0
  let dnlow = 1
  let dnhigh = 0
  let tend = time[length(time) - 1]
  let uplow = vecmin(v(up)) / vs
  let uphigh = vecmax(v(up)) / vs
  let dnlow = vecmin(v(dn)) / vs
  let dnhigh = vecmax(v(dn)) / vs
  if tend < tstop - 1e-12
    let failures = failures + 1
  end
  if uplow > 0.1 or dnlow > 0.1 or uphigh < 0.9 or dnhigh < 0.9
    let failures = failures + 1
  end
  let area = integ(i(vsense) * (time ge istart) * (time lt istop))
  let isource[k] = area[length(area) - 1] / (istop - istart)
  alter @vrefsrc[pulse] = [ 0 $&vs $&base 100p 100p 6.567n 13.333n ]
  let k = k + 1
end
alter @vhold[dc] = 0.55
let ipump_ua = (isink[0] + isource[0]) / 2 * 1e6
let ipump_up_ua = isink[0] * 1e6
let ipump_dn_ua = isource[0] * 1e6
let spread = abs(isink[1] / isink[0] - 1)
if abs(isink[2] / isink[0] - 1) > spread
  let spread = abs(isink[2] / isink[0] - 1)
end
if abs(isource[1] / isource[0] - 1) > spread
  let spread = abs(isource[1] / isource[0] - 1)
end
if abs(isource[2] / isource[0] - 1) > spread
  let spread = abs(isource[2] / isource[0] - 1)
end
let spread_pct = spread * 100

* SILENT WINDOW, dz high
* From 1 ns, steps of 0.5 ns find the first skew that is not silent, then steps of 0.1 and
* 0.05 ns from the last silent one find the edge. A skew at or above one already found not
* silent is not run again. Side 0 is ref leading, side 1 div leading. Silent means under
* 5 fC of net charge in the second cycle, and a side that is not silent at 1 ns reads 0,
* which fails the rows' 1.3 ns minimum as its true window would.
alter @vdz[dc] = $&vs
let side = 0
while side < 2
  let skew = 1e-9
  let step = 0.5e-9
  let last = -1
  let loud = 1
  let searching = 1
  while searching > 0
    let q = 1
    if skew < loud - 1e-12
      let lag = base + skew
      if side = 0
        alter @vdivsrc[pulse] = [ 0 $&vs $&lag 100p 100p 6.567n 13.333n ]
      else
        alter @vrefsrc[pulse] = [ 0 $&vs $&lag 100p 100p 6.567n 13.333n ]
      end
      destroy all
      tran 5p $&tstop 0 20p
      let tend = 0
      let uplow = 1
      let uphigh = 0
      let dnlow = 1
      let dnhigh = 0
      let tend = time[length(time) - 1]
      let uplow = vecmin(v(up)) / vs
      let uphigh = vecmax(v(up)) / vs
      let dnlow = vecmin(v(dn)) / vs
      let dnhigh = vecmax(v(dn)) / vs
      if tend < tstop - 1e-12
        let failures = failures + 1
      end
      if uplow > 0.1 or dnlow > 0.1 or uphigh < 0.9 or dnhigh < 0.9
        let failures = failures + 1
      end
      let area = integ(i(vsense) * (time ge qstart) * (time lt qstop))
      let q = area[length(area) - 1]
    end
    if abs(q) < silent
      let last = skew
      let skew = skew + step
      if skew > 4.01e-9
        let searching = 0
      end
    else
      if skew < loud
        let loud = skew
      end
      if last < 0
        let searching = 0
      else
        if step > 0.3e-9
          let step = 0.1e-9
          let skew = last + step
        else
          if step > 0.07e-9
            let step = 0.05e-9
            let skew = last + step
          else
            let searching = 0
          end
        end
      end
    end
  end
  if last < 0
    let last = 0
  end
  let window[side] = last
  alter @vdivsrc[pulse] = [ 0 $&vs $&base 100p 100p 6.567n 13.333n ]
  alter @vrefsrc[pulse] = [ 0 $&vs $&base 100p 100p 6.567n 13.333n ]
  let side = side + 1
end
let window_lead_ns = window[0] * 1e9
let window_lag_ns = window[1] * 1e9

* FIGURES
* A figure left at its negative start value was not measured and is not printed, and
* nothing is printed if any run stopped early.
if failures > 0
  echo "pfd_dz: $&failures runs failed, no figures"
else
  echo "window_lead_ns = $&window_lead_ns"
  echo "window_lag_ns = $&window_lag_ns"
  if reset_ps > 0
    if reset_ps < 3000
      echo "reset_ps = $&reset_ps"
    end
  end
  if ipump_up_ua > 0
    if ipump_dn_ua > 0
      echo "ipump_ua = $&ipump_ua"
      echo "ipump_up_ua = $&ipump_up_ua"
      echo "ipump_dn_ua = $&ipump_dn_ua"
      echo "spread_pct = $&spread_pct"
    end
  end
  echo "up_charge_fc = $&up_charge_fc"
  echo "dn_charge_fc = $&dn_charge_fc"
end
.endc
.end
