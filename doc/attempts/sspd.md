# sspd attempts

Each attempt lists the circuit, the figures it gave and what it showed. All runs are the ring-driven
bench (benches/sspd.sp), schematic. Hand runs use ngspice on the corner's models outside signoff at its
default reltol, signoff runs are `signoff sim signoff/bauquad.toml sspd --corner <corner>`.

## Attempt 1: the first-cut sampler on the ring

Track, dummy and transfer switches with 20 fF hold capacitors and no equalizer, with the PMOS
transconductor of sscp attempt 2 as the load. Hand runs. The carry-over column is the share estimated
from the first hold of a run against the fifth, which an earlier version of the bench printed.

| Figure | tt | ff | Limit |
|---|---|---|---|
| band, 600 MHz | 12 (580.7 MHz) | 6 (584.8 MHz) | |
| kpd_v_per_rad | 1.36 | 1.57 | 0.9 to 1.5 |
| offset_mv | -237 | -76 | |
| dc_offset_mv | 4.7 | 8.0 | |
| carry-over | 33% | 31% | |
| cm_v | 0.191 | 0.140 | |
| droop_mv | 0.93 | 0.37 | at most 5 |
| kpd_450_v_per_rad | 1.60 | 1.24 | |
| cm_450_v | 0.146 | 0.097 | |

The gain at ff missed its limit, and a third of every hold carried over to the next (see the failure
note on carry-over). The sampler had no true offset, since the mean of the rising and falling crossings'
held differences stayed within 8 mV of zero.

## Attempt 2: equalizer across vs and 29 fF hold capacitors

An equalizer shorts vs_p to vs_n while ref is low, and the hold and dummy capacitors grew to 29 fF to
keep Kpd after the equalized transfer. From signoff, kpd_v_per_rad is 1.369, 1.100 and 1.075 and
carry_pct under 0.001 at tt, ss and ff (600 MHz band). In the 450 MHz band kpd_450_v_per_rad is 1.216,
1.482 and 0.779, so the 450 MHz gain misses its limit at ff. The full table is in the block note.
