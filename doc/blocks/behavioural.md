# Behavioural models

Each of the twelve analog blocks has a bench model in benches/behavioural/<block>_beh.spice. The subcircuit is
named <block>_beh and has exactly the ports of doc/interfaces.md, in the same order and with the same levels and
polarities, so it can replace the transistor block in the top netlist one block at a time. The models use B
sources and plain R and C. They are bench models only and never part of the IP.

We used no XSPICE. Every flip-flop is an analog master-slave latch built from B-source currents into 1 fF nodes,
so edge times are interpolated by the solver and carry none of the one-step jitter of an adc_bridge. Each logic
input is sliced at vdd/2 by a tanh with a 30 mV scale. Each digital output is v(vdd,vss) times a shaped 0 to 1
signal, driven through 50 to 100 ohm, with 30 to 50 ps edges. Inputs carry a few fF of gate load.

## Models

| Model | Behaviour | Parameters |
|---|---|---|
| ldo_beh | Reference 0.6 vdda through an 8 us filter (5 ns while fast is high). vreg = 0.8 vdda from a current-limited pass device into 300 pF. A fraction of vdda ripple reaches vreg (-33 dB). | gm = 2 S, imax = 5 mA, ibleed = 50 uA, feed = 22.4 mV/V |
| bias_beh | Three 10 uA sources from vdd while en is high, fading below 0.25 V of headroom | iout = 10 uA |
| vco_ring_beh | Phase integrator v(ph) in cycles. f = fband (1 + (kv/f16) (vreg - vctrl - 0.65)), fband = f16 (1 + step/f16)^(code - 16). Outputs vreg/2 (1 + tanh(sharp sin 2 pi (ph - k/4)) / tanh(sharp)) through rout. Draws cring vreg f from vreg. | f16 = 600 MHz, step = 21.6 MHz, kv = 100 MHz/V, sharp = 0.3, rout = 500 ohm, cring = 2.78 pF (2 mA) |
| qbuf_beh | Slicer at vdd/2, two RC stages, out and aux driven through 50 ohm | tau1 = 64 ps, tau2 = 23 ps, cin = 5 fF |
| pulser_beh | ref and refb buffered from ref_in. pul = q1 and not q2, from two flip-flops on ck90, gated by en | tbuf = 20 ps, ck90 load 6 fF |
| sspd_beh | Switch conductance (1 - ref)/ron into chold on ck0 and ck180, dummies on refb, the same two loads on ck90 and ck270 | ron = 1 kohm, chold = 40 fF |
| sscp_beh | ilim tanh(gm (vs_p - vs_n)/ilim) into vctrl while pul and en are high | gm = 10 uS, ilim = 5 uA |
| pfd_beh | Two flip-flops with D high, cleared by a ramp delay when both are high | tdelay = 275 ps (300 ps overlap) |
| dzpump_beh | 40 uA, up sinks and dn sources. While dz is high each pulse loses its first twindow + treset, so skews inside twindow pump nothing. fire follows any pulse that passes. | ipump = 40 uA, twindow = 1.9 ns, treset = 0.3 ns |
| prescaler_beh | Two flip-flops, D1 = not (q1 or q2), D2 = mc and q1, out = q1 | ck load 6 fF |
| counter_beh | Count 0, 1, 2 of the prescaler output, mc = (count < 2 s1 + s0), div = count bit 1 | |
| lpf_beh | R = 12 kohm in series with C1 = 40 pF, and C2 = 1.5 pF, both from vctrl to vreg. Preset pulls vctrl to 0.46 vreg through 8.5 kohm. | |

Notes on the models:

- The ring's phase node has no DC path except 1 Tohm, and its current is zero at the operating point, so
  `.ic v(<ring instance>.ph)=x` starts the ring x cycles past the rising crossing of ck0 over ck180.
- The band code and the tuning gain are geometric (3.6% a step), which gives 21.6 MHz a step at 600 MHz and 341 to
  1021 MHz over codes 0 to 31. The gain stays proportional to frequency.
- The ring is tuned by vreg - vctrl, so it moves with vreg at +100 MHz/V when vctrl does not follow. The transistor
  ring is expected to be stronger (about 530 MHz/V at ss).
- With sharp = 0.3 the waveforms are close to sinusoids, so the detector gain is near the planned 1.2 V/rad.
  A larger sharp gives squarer edges and a gain of vreg sharp / tanh(sharp).
- The dead zone is a ramp that crosses half scale exactly twindow + treset after up (or dn) rises. treset assumes
  the 300 ps PFD overlap. Against a PFD with another overlap the silent window moves by the difference.
- ldo_beh and lpf_beh have no vdd pin, so their control inputs are sliced at 0.6 V and at vreg/2.
- The pumps and the transconductor do not scale with the current at ib, which is only loaded by a diode-like sink.
- No model has noise, mismatch or a corner dependence beyond its supplies.

## Open-loop checks

Scratch deck /tmp/behavioural/unit/unit.sp at tt supplies (vdd 1.2 V, vdda 1.5 V), the regulator enabled at 10 ns
and the ring loaded as in the loop. The window figures come from /tmp/behavioural/dz/dz.sp, which drives pfd_beh
and dzpump_beh with a 75 MHz ref and div at a set skew and integrates the pump charge over one cycle.

| Figure | Result |
|---|---|
| vreg within 2%, from en | 95.6 ns |
| Ring at vctrl 0.30, 0.55, 0.80 V, band 16 | 624.9, 599.9, 574.9 MHz |
| Ring at vctrl 0.55 V, band 17 | 621.5 MHz |
| Divide ratio for s = 10, 01, 00 | 8.01, 7.02, 6.03 (ring period from a window while vreg still settles) |
| qbuf delay, ck0 to aux, and out rise 10 to 90% | 61 ps, 51 ps |
| pul width, and delay from ref | 1667 ps (one ring period), 537 ps |
| PFD overlap of up and dn | 298 ps |
| Helper charge, dz low | 40 uA times the skew |
| Helper, dz high | Silent within 1.9 ns of skew on either side, then 40 uA times the excess |

## Closed loop

The loop deck is /tmp/behavioural/main/loop.sp, and /tmp/behavioural/analyse.py reads its output. It contains bias,
ldo, the ring, four qbufs, pulser, sspd, sscp, pfd, dzpump, prescaler, counter and lpf, all as models and wired as
in doc/interfaces.md. The pulser's ck90 is qbuf aux of ck90 and the prescaler's ck is qbuf aux of ck0. The other
aux outputs carry 11 fF for the dummy inverter and wire. Each qbuf out carries 23 fF for the serializer clock pin
and wire, each ring phase 10 fF and every other net 5 fF of wire.

The set-up is as follows:

- vdda 1.5 V, vdd 1.2 V, reference 75 MHz through 50 ohm with 150 ps edges (first rising edge at 2 ns).
- N = 8 (s1 = 1, s0 = 0), band 16, en high on every block, dz high, preset low.
- vctrl starts at 0.549 V by .ic, which is 600 MHz with vreg at 1.199 V.
- `.ic v(xring.ph)=0.8319` puts the ring 20 degrees ahead of the lock point at the first reference edge. The first
  buffered ref edge crosses vdd/2 at 2.109 ns, and the loop settles with the ring phase at 14.92 degrees past the
  crossing at that instant (the lag of the ring output and the sampler). 0.8319 is 34.95/360 - 600 MHz x 2.109 ns,
  taken modulo 1.
- The divider is preset through its latch nodes (`v(xpre.xff1.s)=0 v(xpre.xff2.s)=1 v(xcnt.xff0.s)=1
  v(xcnt.xff1.s)=0`), so the first div edge comes 31 ps before ref. The PFD and pulser latches start at 0.
- The reference moves 25 ps late at 1.2 us (5.4 degrees), and the run ends at 2.5 us.

We took the phase error as the ring phase at each ref crossing minus the lock point. The loop's own view of it,
the held difference vs_p - vs_n 1 ns after the edge, follows it with a slope of 1.17 V/rad.

| Edge | Time (ns) | Phase error (deg) | Held (mV) | vctrl (V) |
|---|---|---|---|---|
| 0 | 2.1 | 20.06 | 407 | 0.54900 |
| 4 | 55.4 | 12.84 | 264 | 0.55226 |
| 8 | 108.8 | 5.59 | 117 | 0.55152 |
| 15 | 202.1 | -0.85 | -13 | 0.54998 |
| 30 | 402.1 | -2.65 | -57 | 0.54909 |
| 60 | 802.1 | -1.21 | -25 | 0.54897 |
| 89 | 1188.8 | -0.42 | -10 | 0.54892 |
| 90, after the step | 1202.1 | 5.01 | 102 | 0.54892 |
| 95 | 1268.8 | 2.29 | 47 | 0.54986 |
| 100 | 1335.5 | 0.33 | 7 | 0.54944 |
| 110 | 1468.8 | -0.76 | -11 | 0.54909 |
| 150 | 2002.1 | -0.21 | -7 | 0.54891 |
| 186 | 2482.1 | 0.03 | -1 | 0.54894 |

Over the last 16 reference cycles the phase error moves by 0.071 degrees and the mean frequency is 600.0009 MHz
from the phase node (599.9984 MHz from the ck0 over ck180 crossings). The PFD skew stays between -0.03 and +0.08 ns
and fire never rises. The step response crosses zero after 11 cycles, undershoots by 1.0 degree and returns
with the slow tail of the filter zero (R C1 = 480 ns). The 20 degree start undershoots by 2.7 degrees in the same way.
This is the expected shape for a 1.7 MHz crossover with the zero at 0.33 MHz.

The models have no process or temperature dependence, so only the supplies of the ss and ff corners were run, with
vctrl started at its 600 MHz value for that vreg. Decks are /tmp/behavioural/sup_ss/loop.sp and
/tmp/behavioural/sup_ff/loop.sp, two in parallel, 184 s and 185 s.

| Supplies | vctrl start (V) | Lock point (deg) | Error span, last 16 cycles (deg) | Mean frequency (MHz) | fire |
|---|---|---|---|---|---|
| tt: vdd 1.2 V, vdda 1.5 V | 0.549 | 14.92 | 0.071 | 600.0009 | never |
| ss: vdd 1.14 V, vdda 1.425 V | 0.489 | 14.87 | 0.029 | 600.0002 | never |
| ff: vdd 1.26 V, vdda 1.575 V | 0.609 | 14.89 | 0.040 | 600.0004 | never |

## Helper with the dead zone off

The same deck with dz low and the divider preset two ring cycles off pulls the skew toward zero from either side.
The presets below give the slave nodes of xpre.xff1, xpre.xff2, xcnt.xff0 and xcnt.xff1 in that order.
The sub-sampling pump stays on and slips cycles while the helper acts, as it should.

| Case | Start skew | Helper action | Skew crosses zero | Skew near 1 us |
|---|---|---|---|---|
| div late (0 0 0 0) | +3.28 ns | up sinks, vctrl falls from 0.549 to 0.472 V in 80 ns | 280 ns | -0.08 ns |
| div early (0 1 0 1, ref from 15.33 ns) | -3.36 ns | dn sources, vctrl rises from 0.549 to 0.680 V in 55 ns | 290 ns | +0.13 ns |

These decks are /tmp/behavioural/dz_late/loop.sp and /tmp/behavioural/dz_early/loop.sp (1 us each). In the early
case the reference starts one period later so that div's edge reaches the PFD first.

## Run times

All runs used one thread, trap integration and a 30 ps maximum step (20 ps in the open-loop deck).

| Run | Simulated | Wall time |
|---|---|---|
| Closed loop with the step | 2.5 us | 207 s |
| Closed loop at ss and ff supplies | 2.5 us each | 184 s, 185 s |
| Helper, div late | 1 us | 83 s |
| Helper, div early | 1 us | 81 s |
| Open-loop checks (six runs) | 6 x 320 ns | 81 s |
| PFD and dead-zone sweep (46 runs) | 46 x 40 ns | 24 s |

Most of the time goes to the latch edges (a few ps steps at every flip-flop edge, five flip-flops toggling each
ring cycle), not to the ring.
