# sscp: sub-sampling transconductor pump

## Design

The pump is an NMOS differential pair with split 5 uA tails and an 86 kohm rppd resistor between
the sources. The degeneration sets the transconductance, so the pair runs in weak inversion and
its own 1/gm adds only about 14 kohm. Each drain current feeds a low-voltage cascode PMOS load.
Half of I1 is mirrored straight to the output, and half of I2 is mirrored through an NMOS cascode
mirror and sunk from it, so the output is (I1 - I2) / 2 = gm (vs_p - vs_n).

The output nodes of the PMOS and NMOS cascodes are steered by small switches to vctrl while pul is
high and to a dump node otherwise. The dump is a pair of long diode-connected devices near
mid-rail. The core stays on all the time, so nothing in it has to settle at the pulse edges.
pul is gated with en by a kit and2 and nand2.

| Port | Use |
|---|---|
| vdd, vss | 1.2 V core supply |
| vs_p, vs_n | held samples from sspd, common mode about vreg / 2 |
| pul | output window, one ring period |
| ib | 10 uA sunk into a diode-connected NMOS |
| en | low turns off every mirror and the dump, and keeps the output on the dump |
| vctrl | output, sources +gm (vs_p - vs_n) |

## Sizes

- Pair 4 um / 0.5 um (two fingers) at 5 uA, in weak inversion so Vgs stays low enough for the tails
  at the ff corner (source near 0.1 V at -0.25 V input).
- Tails 8 um / 1 um, wide for a saturation voltage near 100 mV. The ib diode is twice a tail.
- PMOS and NMOS mirrors 1 um long with 0.5 um cascodes. The cascode gates come from a diode of the
  same current density plus 30 kohm at 5 uA, so each mirror device keeps about 150 mV across it.
  This leaves vctrl room from 0.3 V up to 0.8 V at vdd = 1.14 V.
- Steering switches 0.3 um / 0.13 um, the smallest that pass 2.5 uA, to keep injection into vctrl low.
- Supply current is about 40 uA.

## Results

From `make bench BLOCK=sscp CORNER=<corner>`, schematic.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| gm_us | 9.53 | 8.02 | 11.08 | 10 |
| linear_v (V) | 0.4 | 0.4 | 0.4 | at least 0.25 |
| spread_pct | 2.3 | 7.7 | 1.7 | at most 20 |
| leak_na | 5.4e-5 | 0.016 | 1.3e-4 | |
| charge_fc | 1.55 | 1.18 | 1.87 | about 1.67 at 10 uS |

linear_v is limited by the sweep, which ends at 0.4 V. The linearity check removes the current at
zero input first. The charge at ss is 12% under gm times the nominal pulse, partly from the lower gm
and partly from the pulse edges of the kit inverter.

## Notes

- The bench holds vctrl with a source to read the current. The filter's 41.5 pF would move only
  40 uV per pulse.
- gm spans -16% to +16% over the corners, mainly from the rppd corners and kT/q in the pair.
- The dump sits near 0.48 to 0.56 V. When vctrl is far from it, the output nodes exchange charge
  with vctrl at each pulse edge. This is a small, vctrl-dependent offset charge that the bench
  measures only at 0.55 V.
