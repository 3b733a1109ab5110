# Closed loop at ss started 35 to 42 degrees from where it settled

The lock bench places the first reference edge 20 degrees from the lock point of its sampler fit. At ss on
the extracted ring the run started 35.4 degrees from the phase it settled at in the whole CI run on commit
87c92a4, and 41.6 degrees in a hand run at commit ca77c13 (a hand run simulates the schematic ring of ip/)
(`python3 benches/lock.py --corner ss --workdir build/lock`), which read locked = 0 with 7.27 degrees of
the settling left in the step residual. The transconductor's held difference stayed near -0.35 V for the
first microsecond.

## Causes

From that hand run's sweep, placement and closed-loop waves, and one scratch copy of its sweep deck with the
sub-sampling pump enabled 3 ns before the first edge:

- The loop does not settle where the held difference is zero. It settled at -35.1 degrees with +85 mV held,
  and the fit's zero lay at -42.4 degrees. With the pump on, the filter takes -1.85 uV on C1 per reference
  period at zero held difference and 26.2 uV per volt of it, so the pump balances at +71 mV. Between pulses
  the output nodes sit at 0.60 V (op) and 0.41 to 0.46 V (on) against vctrl at 0.544 V, and we expect the
  charge they share with vctrl at every pul to be most of that intercept. Leakage of the helper's off
  switches was not separated from it.
- The ring drifted at the lock point. Each edge's sampler kicks move the ring's phase by an amount that
  depends on where the edge meets the ring. At the lock point the trimmed ring lost 5.4 to 6.2 degrees per
  reference period, so the error slid from -64 to -74 degrees over the first 200 ns while the pump, held
  at -0.35 V, moved vctrl. The loop settled with vctrl 0.59 mV below the trimmed value.
- The dummy samplers started at the settling run's levels (1.117 V on ck0's dummy and 0.368 V on ck180's,
  against a crossing near 0.5 V), so the first edge kicked the ring. It read -76.7 degrees, the second
  -64.3, and the placement aimed at -62.4. phase_start_deg is read at the first edge and carried the
  difference.

- The sweep's fit puts the lock point where the ring's shape, scaled, meets the balance. Between the sweep's
  32 degree steps the held difference at a steady phase is steeper than that shape. This moved the lock
  point by -2.9 degrees at ss and by +4.6 and +5.4 degrees at tt and ff, once the balance was in (the
  loop gain attempts, attempt 5).

These were not causes. vctrl against vreg moved less than 1 uV during the pump-off sweep, and C1 and C2
return to vreg, so vreg's 0.3 mV drift does not move the filter's charge. The fit's carry-over is 0.00 to
0.06 (the equalizer), and its predicted sample at the settled phase was within 17 mV of the held difference.

## Fix

The placement sweep runs with the pump on. A line through the filter's charge per period against the held
difference gives the balance. The sweep's fit gives a first lock point, and 12 more edges near it, with the
pump on and the helper off, give the phase error at which the held difference equals the balance. The sweep's repeated phases
give the vctrl at which the ring holds its phase at each phase error, and the shift at the lock point is
added to the trimmed vctrl. The crossings that place the first edge come from a run at that vctrl whose
reference starts after them, and the closed loop starts each dummy at the ring's level half a reference
period before the first sample. The results are in the loop gain attempts (attempt 5).
