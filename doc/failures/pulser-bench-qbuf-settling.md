# Pulser bench stops at ss behind the self-biased buffer

In the whole signoff run the pulser bench failed at ss with "measure t_pul_fall ... fall=6 out of interval".
It passed at tt and ff.

The bench drives the pulser's ck90 through a qbuf, which now has an AC-coupled, self-biased input. The bench
pairs the k-th rising edge of ref with the k-th edge of pul by count over an 84 ns run. While the buffer's
coupling settles over the first cycles, pul's edges no longer pair with ref's by count at ss, and the sixth
falling edge of pul lies past the end of the run.

Not fixed in this round. The bench should pair pul with ref by time (the first pul edge after each ref edge)
and start counting after the buffer has settled. pulser_width and pulser_margin are on the pending list at ss.
