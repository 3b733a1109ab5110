# dzpump: fire missed the first pulse past the dead zone

In the first cut both the pump select and fire were the AND of a PFD output with its timer output. At tt with 2.10 ns of ref lead the pump delivered -6.2 fC per cycle, which is outside the silent limit, while fire stayed at 7 mV. Near the window edge the overlap of the pulse and the timer output is a runt of a few tens of picoseconds, and the o21ai in the select path and the a22oi in the fire path resolved it differently.

We now take fire from the timer outputs alone (nor2 of upok and dnok, then gated by dz). A timer output stays high until the timer is cleared after its pulse ends, so fire is a full-swing pulse of about 0.2 ns from 2.00 ns of skew at tt, before the pump passes 5 fC at 2.10 ns. fire therefore leads the silent window edge slightly and never lags it.
