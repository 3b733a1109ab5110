sscp transconductor: gm, linear range, vctrl spread, leakage and charge per pulse
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm=0.6 vc=0.55 tref=13.333n tpul=1.667n

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib 10u
Ven en 0 {vdd}

* DIFFERENTIAL INPUT
* Vd sits between two equal resistors to the common mode, so each side moves by half of it.
Vcm cm 0 {vcm}
Rcmp vs_p cm 1k
Rcmn cm vs_n 1k
Vd vs_p vs_n 0
Cvsp vs_p vss 5f ; wire
Cvsn vs_n vss 5f ; wire

* PULSE FROM A KIT INVERTER
* DC 0 gives pul high for the sweeps, and the pulse drives the transient.
Vpin pin 0 DC 0 PULSE({vdd} 0 {tref-0.5n} 100p 100p {tpul} {tref})
Xpinv pul pin vdd vss sg13g2_inv_1
Cpul pul vss 5f ; wire

* OUTPUT
* The filter moves only 40 uV per pulse, so a source at vctrl stands in for it and reads the current.
Vctl vctrl 0 {vc}
Cctl vctrl vss 5f ; wire

Xdut vdd vss vs_p vs_n pul ib en vctrl sscp

.option method=trap

.control
set num_threads=1

* TRANSFER SWEEP
dc Vd -0.4 0.4 0.01
let vsup = v(vdd)[0]
set vsupply = "$&vsup"
let npts = length(v(vs_p))
let vdiff = v(vs_p) - v(vs_n)
let iout = i(Vctl)
if npts = 81
  let i0 = iout[40]
  let gm = (iout[41] - iout[39]) / (vdiff[41] - vdiff[39])
  let lin = 0
  let k = 1
  let go = 1
  while go > 0.5
    let vup = vdiff[40 + k]
    let vdn = vdiff[40 - k]
    let eup = abs(iout[40 + k] - i0 - gm * vup) / abs(gm * vup)
    let edn = abs(iout[40 - k] - i0 - gm * vdn) / abs(gm * vdn)
    if eup > 0.1 or edn > 0.1
      let go = 0
    else
      let lin = abs(vup)
      let k = k + 1
      if k > 40
        let go = 0
      end
    end
  end
  if gm > 0
    let gm_us = gm * 1e6
    let linear_v = lin
    echo "gm_us = $&gm_us"
    echo "linear_v = $&linear_v"
  end
end

* VCTRL WINDOW AT 0.1 V INPUT
alter Vd dc = 0.1
dc Vctl 0.3 0.8 0.01
let vcs = v(vctrl)
let ics = i(Vctl)
if length(vcs) = 51
  if abs(vcs[0] - 0.3) < 1e-6
    let imid = ics[25]
    let dev = abs(ics - imid)
    let spread_pct = 100 * vecmax(dev) / abs(imid)
    if imid > 0
      echo "spread_pct = $&spread_pct"
    end
  end
end

* LEAKAGE WITH PUL LOW
alter Vctl dc = 0.55
alter Vd dc = 0.2
alter Vpin dc = $vsupply
op
let ileak = i(Vctl)
if length(ileak) = 1
  let leak_na = abs(ileak) * 1e9
  echo "leak_na = $&leak_na"
end

* CHARGE PER PULSE
alter Vd dc = 0.1
tran 20p 40n
let nt = length(time)
if nt > 100
  if time[nt - 1] > 39.9n
    let win = (time ge 25n) * (time lt 38.333n)
    let qv = integ(i(Vctl) * win)
    let charge_fc = qv[nt - 1] * 1e15
    echo "charge_fc = $&charge_fc"
  end
end
.endc

.end
