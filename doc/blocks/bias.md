# bias

The bias is a constant-gm reference on sg13_lv devices from vdd. An NMOS pair with a 1:4 ratio and a 10 kohm rppd resistor in the source of the wide device sets the current, and a PMOS pair closes the loop. Three copies of the PMOS mirror source 10 uA into ib_ss, ib_fll and ib_ldo, where each consumer sinks it into its own diode-connected NMOS.

## Enable and start-up

When en is low, pgate is pulled to vdd and ngate to vss, so the core and the outputs carry no current. When en is high and the core is in its zero-current state, a weak PMOS (about 1 uA) lifts the start node and a small NMOS pulls pgate down. A copy of the core NMOS holds the start node low once the core runs, so the start-up leg adds no current in operation.

## Sizes

| Device | Size | Reason |
|---|---|---|
| XM1, XM2 | w=4u and 16u, l=2u | 1:4 gm ratio, long for mirror accuracy |
| XRS | rppd w=1u l=38u (10 kohm) | sets 10 uA |
| XM3, XM4, XMO1 to XMO3 | sg13_lv_pmos w=8u l=2u | equal mirrors with 0.4 V of headroom to the consumer diode |
| XMSP | w=0.5u l=8u | weak pull-up of the start node |
| XMSN | w=4u l=2u | copy of XM1 that turns the start-up off |

## Results

The consumer diodes in the bench are sg13_lv_nmos w=4u l=2u for ib_ss and ib_fll and sg13_hv_nmos w=20u l=2u for ib_ldo, as in the regulator. start_us is the time from en crossing vdd/2 to ib_ldo at 95% of its final value.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| ib_ss_ua | 9.84 | 11.79 | 9.11 | `make bench BLOCK=bias CORNER=<corner>`, schematic |
| ib_fll_ua | 9.84 | 11.79 | 9.11 | same |
| ib_ldo_ua | 9.71 | 11.64 | 8.99 | same |
| start_us | 0.014 | 0.021 | 0.010 | same |

The current moves from -9% to +18% over the corners. That spread follows the resistor and the mobility, as expected for a constant-gm reference, and every consumer that needs a fixed current must allow for it.
