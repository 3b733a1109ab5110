# bias

The bias runs from vdd and has two parts. A constant-gm core on sg13_lv devices sets 10 uA for the three current outputs, and a current-mode bandgap on pnpMPA devices makes vref, the regulator's reference. vref follows neither vdd nor vdda, and its temperature coefficient is set against the ring's drift.

## Current outputs

An NMOS pair with a 1:4 ratio and a 10 kohm rppd resistor in the source of the wide device sets the core current, and a PMOS pair closes the loop. Three copies of the PMOS mirror source 10 uA into ib_ss, ib_fll and ib_ldo, where each consumer sinks it into its own diode-connected NMOS.

## Reference

Three equal PMOS sources on rgate feed two branches and the output. Branch A is one pnpMPA unit with R2 (200 kohm) across it. Branch B is R1 in series with eight pnpMPA units, again with R2 across the pair. An amplifier on the core's current holds na and nb equal, so each source carries VBE/R2 + VT ln8/R1, and the output source (twelve units) drives twelve times that current into R3:

vref = 12 R3 (VBE/R2 + VT ln8/R1)

Every resistor is the same rppd width, so vref depends on resistor ratios and on VBE, and the resistors' corner spread cancels. R2/R1 sets the balance between the falling VBE term and the rising VT term. We set it for a small positive coefficient, because the ring at a fixed vreg slows by about 0.165% per degree and speeds up with vreg. The coefficient stays well inside the 0.35 mV/C (at vreg) that keeps vreg within 3% of 1.2 V from -40 to 125 C.

The amplifier is an NMOS pair with PMOS loads sized to the sources' current density, so od and rgate sit at the same level and the amplifier has no systematic offset (doc/failures/bias-amplifier-offset.md). Its 10 uA tail is mirrored from the core and can slew the sources' gates within a few hundred nanoseconds.

The output source has only about 0.22 V of headroom above vref at vdd 1.14 V. It is therefore wide enough to stay in weak inversion, and l=2u keeps its output resistance up. The remaining dependence on vdd is about 3 mV of vref from 1.14 to 1.26 V at 125 C (scratch .dc).

## Enable and start-up

When en is low, pgate and rgate are pulled to vdd and ngate to vss, so nothing carries current. When en is high, the core's start-up leg lifts a start node with a weak PMOS (about 1 uA) and a small NMOS pulls pgate down until a copy of the core current pulls the start node low again. The reference has its own zero-current state, with both amplifier inputs at vss. A second start node, rstart, stays high until na rises and meanwhile pulls rgate down through a weak NMOS.

## Sizes

| Device | Size | Reason |
|---|---|---|
| XM1, XM2 | w=4u and 16u, l=2u | 1:4 gm ratio, long for mirror accuracy |
| XRS | rppd w=1u l=38u (10 kohm) | sets 10 uA |
| XM3, XM4, XMO1 to XMO3 | sg13_lv_pmos w=8u l=2u | equal mirrors with 0.4 V of headroom to the consumer diode |
| XMSP | w=0.5u l=8u | weak pull-up of the start node |
| XMSN | w=4u l=2u | copy of XM1 that turns the start-up off |
| XMA, XMB | sg13_lv_pmos w=60u l=2u | weak inversion, saturated with 0.22 V across |
| XMR | w=720u l=2u | twelve units, so vref has a 12 kohm source and charges the regulator's 9 pF filter within fast |
| XQA, XQB1 to XQB8 | pnpMPA, 1 and 8 units | VT ln8 = 54 mV at 27 C |
| XRA, XRB | rppd w=1u l=768u (200 kohm) | R2, the VBE share |
| XR1 | rppd w=1u l=86u | R1, the VT share and so the coefficient |
| XRR | rppd w=1u l=46u | R3, vref near 0.9 V at 42 C |
| XMN1, XMN2 | sg13_lv_nmos w=4u l=2u | amplifier pair at na and nb |
| XMP1, XMP2 | sg13_lv_pmos w=44u l=2u | loads at the sources' current density |
| XMT | w=4u l=2u | 10 uA tail from the core |
| XCC | cap_cmim 30u x 30u (1.4 pF) | dominant pole of the reference loop |
| XMRU | w=0.5u l=2u | weak, so vref does not overshoot when the regulator's filter loads it |

## Results

The consumer diodes in the bench are sg13_lv_nmos w=4u l=2u for ib_ss and ib_fll and sg13_hv_nmos w=20u l=2u for ib_ldo, as in the regulator. vref is loaded by a copy of the regulator's filter (1.33 Mohm and 9 pF), which charges through vref for tens of microseconds, so the currents and vref are read at the end of a 40 us run. start_us is the time from en crossing vdd/2 to ib_ldo at 95% of its final value.

| Figure | tt | ss | ff | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| ib_ss_ua | 9.84 | 11.79 | 9.11 | 8.20 | 12.31 | `signoff sim signoff/bauquad.toml bias --corner <corner>`, and `signoff sim benches/crossings.toml bias --corner <crossing>`, schematic |
| ib_ldo_ua | 9.71 | 11.64 | 8.99 | 8.01 | 12.20 | same |
| vref_v | 0.896 | 0.902 | 0.894 | 0.890 | 0.906 | same |
| start_us | 0.015 | 0.022 | 0.011 | 0.018 | 0.018 | same |

The current moves from -9% to +18% over the corners, and from -17% to +25% at the crossings. That spread follows the resistor and the mobility, as expected for a constant-gm reference, and every consumer that needs a fixed current must allow for it. vref stays within 0.890 to 0.906 V over the corners and crossings.

vref over temperature was checked in scratch .dc sweeps of the bias alone (vdd 1.14 and 1.26 V). With the final sizes it is seen at the regulator's output in the vreg_line bench (doc/blocks/ldo.md): vreg moves +0.17 mV/C at tt.
