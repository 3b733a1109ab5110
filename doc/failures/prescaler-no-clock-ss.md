# Prescaler: no clock from the ring at ss with vctrl at ground

Pulled to ground in band 31 at ss, the loaded ring's swing collapses and the prescaler gets no clock. The
divider then stops, so the helper's count reads slow and its pump keeps vctrl at ground. This is not a fail-safe
state, and only the sequencer's loss-of-lock restart, which presets vctrl, leaves it.

Runs on the extracted ring with its loads and the prescaler and counter on aux0, vreg from the regulator at the
ring's load (1.2047 V), using the vco bench's deck (`benches/vco.py` functions, hand run at 5e32513):

| vctrl (V) | ring (MHz) | aux0 low to high (V) | divider |
|---|---|---|---|
| 0 | 985 | 1.112 to 1.113 | no edge |
| 0.1 | 942 | 0.320 to 1.153 | N = 6 |
| 0.2 | 855 | 0 to 1.162 | N = 6 |

At 0 V the ring's ck0 and ck180 stand at 0.86 and 0.85 V with 13 mV of swing between them. The helper pulls
vctrl this low only when the count already reads slow, which a divider that follows the ring does not cause at
ss (divide_6_1000, divide_7_1000 and divide_8_fast hold there). The cause lies in the ring and is left to its owners.
A floor on vctrl near 0.1 V, for example a clamp in the helper's pump, would avoid it; neither was run.
