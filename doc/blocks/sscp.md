# sscp: sub-sampling transconductor pump

## Design

The pump is a PMOS differential pair with split 5 uA tails and an rppd resistor (XRS) between the
sources, folded into two 10 uA NMOS sinks. The ring's crossing is low (the sampler holds at 0.1 to
0.37 V on the ring-driven benches), where an NMOS pair cannot conduct, so the pair is PMOS. Each pair
device sits in its own well tied to its source, which takes the body effect off its Vgs and raises the
top of the input range.

Each fold carries J = 10 uA minus its pair current up through an NMOS cascode into a low-voltage
cascode PMOS load. An eighth of J1 is mirrored straight to the output, and an eighth of J2 is mirrored
through an NMOS cascode mirror and sunk from it. The output is (J1 - J2) / 8 = (I2 - I1) / 8, which is
gm (vs_p - vs_n) with gm = 1 / (4 (R + 2 / gm_pair)). The pair runs in weak inversion, where its own
2 / gm_pair is about 14 kohm.

The output nodes are steered by small switches to vctrl while pul is high and to a dump node
otherwise. The core stays on, so nothing in it has to start at the pulse edges, but it does have to
follow the held difference, which steps at every rising edge of ref because the sampler equalizes vs
while ref is low. The mirrors are therefore short (0.5 um) and settle within the quarter ring period
before pul.

| Port | Use |
|---|---|
| vdd, vss | 1.2 V core supply |
| vs_p, vs_n | held samples from sspd, common mode 0.1 to 0.37 V on the ring today |
| pul | output window, one ring period |
| ib | 10 uA sunk into a diode-connected NMOS |
| en | low turns off every mirror, the tails and the dump, and keeps the output on the dump |
| vctrl | output, sources +gm (vs_p - vs_n) |

## The gm setting

The loop's gain sets gm. With the ring's wide band windows (Kvco about -1.7 GHz/V at the 600 MHz lock point
at tt) the loop is designed for about 2.5 uS as the loop sees it, and that is set by the ratio of the output
mirrors, an eighth of the fold currents (0.25 um against 2 um, both 0.5 um long). The degeneration stays at
165 um. A longer degeneration does not serve: the sampler's equalizer steps the pair's input every cycle just
before pul, and the capacitance at the pair's sources passes that step around the resistor, so at 580 um the
DC gm fell to 3.5 uS while the gm per pulse stayed at 7 to 8 uS (doc/attempts/loop.md). A new setting is
judged by gm_pulse_us.

With the eighth mirrors, `signoff sim signoff/bauquad.toml sscp --corner <corner>` reads (schematic, on the
ring):

| Figure | tt | ss |
|---|---|---|
| gm_us (DC, at the held common mode) | 2.66 | 2.28 |
| gm_pulse_us (charge per pul) | 2.19 | 2.10 |
| linear_v | 0.4 | 0.4 |
| spread_pct | 2.4 | 4.6 |
| cm_v | 0.42 | 0.51 |

The rows sscp_gm and sscp_gm_450 hold gm within 25% of 2.65 uS. The table below is the half-ratio mirror's,
from hand runs of benches/sscp_settings.sp (schematic, DC, pul held high, vctrl 0.55 V, common mode 0.2 V),
and is kept for the degeneration's effect on the DC gm.

| degeneration | R (about) | gm tt (uS) | gm ss (uS) | gm ff (uS) |
|---|---|---|---|---|
| 120 um | 62 kohm | 11.74 | 9.84 | 13.80 |
| 165 um (default) | 86 kohm | 9.24 | 7.80 | 10.81 |
| 220 um | 114 kohm | 7.37 | 6.24 | 8.58 |
| 330 um | 172 kohm | 5.29 | 4.50 | 6.13 |

Note that the sscp_gm row (7.5 to 12.5 uS) is written for the default. A setting under about 200 um
is needed to keep gm times Kvco where it is if Kvco grows by more than a quarter, and the row's
limits would then have to follow the setting.

## Input range

The same runs at common modes from 0.1 to 0.6 V give the range that the pump reaches. gm stays within
6% of its 0.2 V value from 0.1 to 0.5 V at tt, ss and ff for every setting. At 0.6 V the tails start
to leave saturation and gm rises by 10% (tt), 31% (ss) and 5% (ff) at the default. The range reached is
therefore 0.1 to 0.5 V, against about 0.15 to 0.6 V asked for. The crossings (ss at -40 C, vdd
1.14 V) were not run, and there the top of the range will be lower.

## Sizes

- Pair 8 um / 0.5 um (four fingers) at 5 uA, deep in weak inversion for the lowest Vgs.
- Tails 4 um / 0.5 um at the density of the bias diode XMPD.
- Fold sinks 16 um / 1 um at 10 uA, twice the tail, so a fold never empties within the linear
  range. The NMOS cascode gates are a diode of the cascodes' density plus 40 kohm at 5 uA, which
  leaves each sink about 200 mV.
- PMOS cascode gates are the bias diode less 30 kohm at 5 uA, so each PMOS mirror device keeps
  about 150 mV.
- Mirrors 0.5 um long, so their gate nodes settle before pul (gm_pulse_us below).
- Steering switches 0.3 um / 0.13 um, the smallest that pass 2.5 uA, to keep injection into vctrl low.
- Supply current is about 55 uA, estimated from the branch currents.

## Results

From `signoff sim signoff/bauquad.toml sscp --corner <corner>`, schematic with estimated wire loads,
on the ring at vreg 1.2 V. gm, linear_v and spread_pct are read on a copy of the pump driven at the
common mode that the real sampler held in the same deck (cm_v), with pul held high. gm_pulse_us and
pul_ratio come from the pump under the real sampler and pulser.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| gm_us | 9.22 | 7.87 | 10.73 | 7.5 to 12.5 |
| linear_v (V) | 0.4 (end of sweep) | 0.4 (end of sweep) | 0.325 | at least 0.25 |
| spread_pct | 3.4 | 6.1 | 1.8 | at most 20 |
| cm_v (V) | 0.190 | 0.330 | 0.130 | |
| gm_pulse_us | 9.13 | 7.22 | 11.34 | |
| pul_ratio | 1.012 | 1.017 | 1.005 | |
| gm_450_us | 9.18 | 7.81 | 10.68 | 7.5 to 12.5 |
| linear_450_v (V) | 0.4 (end of sweep) | 0.4 (end of sweep) | 0.3 | at least 0.25 |
| spread_450_pct | 3.4 | 6.1 | 1.8 | at most 20 |
| cm_450_v (V) | 0.137 | 0.242 | 0.097 | |
| gm_pulse_450_us | 9.68 | 7.87 | 11.34 | |
| pul_450_ratio | 1.006 | 1.009 | 1.005 | |

gm spans -15% to +16% over the corners, mainly from the rppd corners and kT/q in the pair.

## Crossings

`signoff sim benches/crossings.toml sscp --corner ss_cold,ff_hot -j 2` on the extracted ring and the
transconductor of commit 227f1e1 met every row at both crossings.

| Figure | ss_cold | ff_hot | Limit |
|---|---|---|---|
| gm_us, gm_450_us | 2.865, 2.897 | 2.412, 2.374 | 2.0 to 3.3 |
| gm_pulse_us, gm_pulse_450_us | 2.180, 1.999 | 2.312, 2.331 | |
| linear_v, linear_450_v | 0.35, 0.35 | 0.40, 0.40 | at least 0.25 |
| spread_pct, spread_450_pct | 2.86, 2.77 | 8.20, 8.21 | at most 20 |
| cm_v, cm_450_v | 0.388, 0.422 | 0.490, 0.380 | |

## Bench settings

benches/sscp.sp runs at reltol 1e-3 with a 30 ps step limit in the search, pilot and placed runs, and the
450 MHz band search takes every trial that the 600 MHz search ran at the same step from its list (two of
five at tt). The staircases on the copy run with the ring and the reference stopped and a 100 ps step
limit. Hand runs with ngspice on the tt deck that signoff wrote (extracted ring, commit 89610e2) compare
the two tolerances on the same deck:

| Figure | reltol 1e-3 | reltol 1e-4 | 1% of the limit |
|---|---|---|---|
| gm_us, gm_450_us | 2.6464, 2.6229 | 2.6494, 2.6236 | 0.02 |
| linear_v, linear_450_v | 0.4, 0.4 | 0.4, 0.4 | 0.0025 |
| spread_pct, spread_450_pct | 2.3239, 2.3352 | 2.3253, 2.3383 | 0.2 |
| cm_v, cm_450_v | 0.3867, 0.3118 | 0.3950, 0.3141 | |
| gm_pulse_us, gm_pulse_450_us | 2.417, 2.534 | 2.437, 2.560 | |

At commit 5e32513 the same bench read gm 2.6521 and 2.6246 uS, spread 2.3637 and 2.3774%, cm 0.3966 and
0.3150 V, and gm_pulse 2.432 and 2.572 uS (`signoff sim signoff/bauquad.toml sscp --corner tt`). The
model bench reads gm_pulse_us and pul_ratio from this deck, so its loop gain follows these settings.

## Notes

- gm_pulse_us is the charge delivered into a held vctrl during one pul, from the real sampler and
  pulser on the ring, divided by the held difference and the width of pul. It is the gm that the
  loop sees, and it matches the DC gm once the mirrors settle before pul.
- Negative control, run once by hand: the first-cut NMOS pump on the same bench (600 MHz band, tt,
  held common mode 0.187 V) gave gm_us 2.81 and linear_v 0.025, so sscp_gm and sscp_linear fail on
  a pump that cannot work at the ring's crossing.
- A clipped input (0.4 V) leaves the fold nodes nearly empty, and the pump takes a few nanoseconds
  to recover. This does not matter at lock, but it does during acquisition far from the lock point.
