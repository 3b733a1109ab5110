# vco_ring: the vco and ring benches loaded the ring too lightly

## What failed

The quadrature bench, which loads the ring with the blocks of the top netlist, found 600 MHz in band 27
at tt and band 31 at vctrl 0.49 V at ss, where the vco bench's table put it in bands 17 and 31 (at 0.52
V). The model bench and the lock bench, which also run the whole set of loads, agreed with the
quadrature bench, so the vco bench overstated the ring's range and its drift headroom.

## Cause

The vco bench (and the ring bench copied from it) loaded each phase with a small inverter, a sampler
switch held open with 10 fF behind it, and 10 fF of wire. That was the first cut's qbuf input and
sampler. The sampler now has a 29 fF hold capacitor behind a 2u and 4u transmission gate on every phase,
tracking on ref or on refb, so every phase always carries one of them, and the qbuf has an AC-coupled
input. The sampler's tracking capacitor is the largest load on a ring node after the ring's own devices.

## Fix

The vco bench now loads the ring with the real next stages: the four qbufs with a serializer input on
each out, qbuf_dummy on every aux (for the prescaler and the pulser behind aux0 and aux90), the sampler
on all four phases with ref held low, and the top netlist's wire estimates. The ring bench of
signoff/vco_ring.toml loads each phase with its qbuf and the same serializer and aux loads, as its row
names buffer loads only. With the real loads, `signoff sim signoff/bauquad.toml vco --corner ss` on the
extracted ring read fmax 857.4 MHz (983.9 with the light loads), drift_up_pct 42.9 and drift_down_pct
60.5, with every vco row met at ss.

In the whole CI run on commit 87c92a4 the loaded vco bench stopped at tt: its first transient spent 41
minutes in the operating point (gmin and source stepping failed, then the transient operating point), and
the bench ran past its 60 minutes. The sampler's open transfer nodes and the buffers' AC-coupled inputs
have no DC path. The bench now puts `.option rshunt=1e10` in every deck, as the loop runs do, and the same
deck then found its operating point at once (4 s for the whole run, by hand).
