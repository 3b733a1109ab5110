# Quad bench: uic start of the regulator dumped amperes into vreg

With bias and ldo in the quad bench's deck in place of the vreg source, the first trial at tt started with
uic and an .ic on every node of the regulator's operating point. vreg read 1.511 V at the first time point
while vdda delivered 17.7 A, and from 0.2 ns on the pass device delivered about 0.1 mA instead of the ring's
2 mA, so vreg fell by 1.6 mV/ns through the whole 29 ns trial (1.191 V at 0.2 ns, 1.134 V at 29 ns).

The PSP devices have internal nodes of their own (gate, source, drain and body, named with # in the raw
file). ngspice accepts no .ic on them ("IC on non-existent node"), and uic starts them at 0 V. The pass
device's body then sat 1.2 V below its drain, so its junctions conducted at the first step and upset the
gate network.

The bench now starts every run from a transient operating point with the same .ic lines held (no uic), so
the internal nodes take their own values. The run then starts at vreg 1.1963 V with 2.18 mA from vdda, and
vreg moves by under 0.2 mV over a main run's window. `.option rshunt=1e10`, which the regulator's own
operating point needs at ff, is in every transient deck too.
