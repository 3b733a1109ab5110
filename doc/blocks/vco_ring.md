# vco_ring

vco_ring is the four-stage feed-forward quadrature ring of "A CMOS Ring Oscillator VCO with Quadrature
Outputs and High-Tuning Range" (Parvizi and Nabavi, Section 2), supplied from vreg. The main path runs
ck0, ck270, ck180, ck90 and back to ck0 through one inverting stage each, so ck90 lags ck0 by a quarter
period. Every stage has:

- a main NMOS driven by the previous node,
- a feed-forward NMOS and one PMOS of the cross-coupled pair, both driven by the node of opposite phase,
- a base pull-up made of one PMOS with its gate on vctrl and one fixed PMOS with its gate on vss,
- five binary-weighted band fingers, each a fixed PMOS and a tuned PMOS in the same ratio.

The band bits switch the fingers at their gates. A band's fixed fingers take the inverted bit, and its tuned
fingers take vctrl through a transmission gate or are held at vreg. No switch is in series with a finger, and
the four stages share the five switch cells, so the stages stay identical and equally loaded. Frequency falls as
vctrl rises.

| Port | Direction | Description |
|---|---|---|
| vreg, vss | supply | regulated ring supply (0.8 vdda) and ground |
| vctrl | input | tuning voltage, window 0.30 to 0.80 V |
| band4 ... band0 | input | band code at vdd level, higher code gives higher frequency |
| ck0, ck90, ck180, ck270 | output | quadrature phases, vss to about vreg |

## Sizes

Every ring device has l = 0.5u, about four times minimum length, for flicker noise and matching. The ring
still covers its range at that length.

| Device (per stage) | Size | Reason |
|---|---|---|
| main NMOS | 26u | pulls the node down against the top band's pull-ups |
| feed-forward NMOS | 16u | with the cross-coupled PMOS forms the latch between opposite nodes |
| cross-coupled PMOS | 3.2u | kept small because it sets the floor of the lowest band |
| base tuned PMOS | 1.8u | wider than the fingers' ratio to widen the lowest bands' windows |
| base fixed PMOS | 0.8u | keeps band 0 under 450 MHz at ff |
| finger unit, fixed and tuned | 0.5u and 0.2u | each bit is 2^bit unit fingers (ng), so current scales with the code |

Each ring node carries 15 fF of estimated wire inside the cell. The bench adds the next stage on each phase
(the qbuf input inverter, a sampler switch held open and 10 fF of wire).

## Bench

benches/vco.py first enables bias and ldo from vdda with the fast start of the start-up sequence, with the
ring running in band 16, and waits for vreg to settle (3.5 us). The sweep, Kvco and kvreg then run on a
source at that level, because the regulator needs about 1.5 us to recover from the ring's start and every
sweep run is 20 to 90 ns long. vctrl is set through 10 kOhm, with the lpf cell on vctrl. Every band is run
at vctrl 0.30, 0.55 and 0.80 V. Kvco is taken at ±50 mV around the vctrl that gives 600 MHz, in the band
whose window holds 600 MHz nearest 0.55 V. kvreg moves vreg by ±20 mV with vctrl held against vreg, as the
filter holds it. The bench writes tuning.csv (band, vctrl, f_mhz), and benches/plot_tuning.py draws it.

## Results

All figures are schematic, from `make bench BLOCK=vco CORNER=tt` (and `CORNER=ss`, `CORNER=ff`).

| Figure | tt | ss | ff | Limit or budget |
|---|---|---|---|---|
| vco.fmin_mhz (band 0, vctrl 0.8 V) | 298.8 | 208.3 | 425.2 | at most 450 |
| vco.fmax_mhz (band 31, vctrl 0.3 V) | 1128 | 774.5 | 1602 | at least 600 |
| vco.overlap_pct (always bands 0 and 1) | 26.6 | 22.8 | 30.9 | at least 15 |
| vco.kvco_mhz_per_v | -170.4 | -115.0 | -198.9 | about -100, within 25% |
| vco.kvreg_mhz_per_v | 724.8 | 761.9 | 645.7 | |
| vco.ring_ma (vreg current at 600 MHz) | 1.769 | 2.037 | 1.530 | about 2.1 (2.5 mW) |
| settled vreg (V) | 1.199 | 1.143 | 1.259 | |
| band and vctrl for 600 MHz | 10, 0.50 V | 23, 0.57 V | 3, 0.47 V | |

The tuning curves at tt are in doc/plots/tuning_tt.png. Kvco is close to proportional to frequency across
the bands of one corner. Averaged over the window, Kvco/f is 0.240 to 0.273 per volt at tt, 0.218 to 0.252
at ss and 0.261 to 0.289 at ff. Inside the window it is not linear, and the slope between 0.30 and 0.55 V
is about 2.5 times the slope between 0.55 and 0.80 V. Band steps are 10% at the bottom of the range and 2%
at the top.

## What misses

- Kvco at the lock point is -115 to -199 MHz/V over the corners, against about -100 MHz/V within 25%. The
  spread is 1.73 to 1, and every corner is above the budget. The base tuned device was widened so that the
  lowest bands overlap, and at 600 MHz it adds to the fingers' share. The loop model must use the measured
  Kvco, and the planned Kvco calibration will probably be needed.
- Coverage after layout is short at ss. The ss schematic reaches 774 MHz, so 600 MHz is kept only if
  extraction costs less than 22% of the frequency. ff keeps 450 MHz after layout, since its schematic already
  starts at 425 MHz.
- The tt schematic range is 299 to 1128 MHz against the 330 to 1000 MHz target, so it covers the target.
- Ring current at 600 MHz is 1.77 mA at tt (2.1 mW from vreg). The jitter estimate should use the measured
  figure.
- The high level of a ring node is 0.75 V in band 0, 0.88 V in band 10 and 1.0 V in band 31 at tt, because
  the rising edge is slow against the main NMOS. The qbuf input threshold sits near 0.6 V, so the buffer's duty cycle
  will depend on the band.

## Drift after lock

The band is fixed after start-up. At tt the 600 MHz band (10, locked at vctrl 0.50 V) reaches +6.8% and
-5.2% of frequency before vctrl leaves the window.

- Supply: kvreg is 725 MHz/V, or 1.21% of frequency per 10 mV of vreg. The band holds lock while vreg
  falls by up to 56 mV or rises by up to 43 mV, that is vdda from about 1.430 to 1.554 V. The top of the
  specified range (1.575 V) is not covered.
- Temperature: in a hand run at tt process with vreg held at 1.199 V, band 10 at vctrl 0.50 V ran at
  690.5 MHz at -40 C, 597.2 MHz at 27 C and 499.5 MHz at 125 C, about -0.165% per degree. A band chosen at
  27 C holds lock from about -5 C to 68 C.

A drift over the whole temperature or supply range therefore needs a new band search.
