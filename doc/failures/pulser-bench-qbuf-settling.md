# Pulser bench stops at ss behind the self-biased buffer

In the whole signoff run the pulser bench failed at ss with "measure t_pul_fall ... fall=6 out of interval".
It passed at tt and ff.

The bench drives the pulser's ck90 through a qbuf, which now has an AC-coupled, self-biased input. The bench
pairs the k-th rising edge of ref with the k-th edge of pul by count over an 84 ns run. While the buffer's
coupling settles over the first cycles, pul's edges no longer pair with ref's by count at ss, and the sixth
falling edge of pul lies past the end of the run.

Fixed. The bench now pairs each ref edge with the first pul edge after it, by time. With that change
`signoff sim signoff/bauquad.toml pulser --corner ss` gave pul_ratio 1.018 and margin_ps 704 (schematic).
