# vco bench stopped at ff on the repaired regulator

In the whole signoff run the vco bench failed at ff with "vreg moves 24947.5 mV between the two operating
points". Its two operating points of regulator and bias, with the ring's mean current as the load, did not
converge at ff once the regulator took its reference from the bias block's bandgap.

Fix: the operating-point deck sets `.option rshunt=1e10`, as the regulator's own benches and the lock runner
do. `signoff sim signoff/bauquad.toml vco --corner ff` then finds vreg at 1.1933 V and meets every vco row at ff
but ring_cross_450.
