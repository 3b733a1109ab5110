# Reference placement found no lock point at ff

At ff the placement sweep's held difference, read 3 ns after each reference edge, rose from 0.37 to 0.83 V
and fell to -0.16 V without a rising zero, so the bench stopped before the closed loop.

Causes, from a diagnostic run at ff (`python3 benches/lock.py --corner ff --workdir build/diag`):
- The search deck ran 3.7% faster than the whole deck at the same vctrl (1.9% slower at ss). We suspect
  the search runs, whose regulator starts settled for band 16, but did not confirm it. The trim moved vctrl from 0.497 to 0.376 V, the ring drew more current, and the
  regulator, started from its operating point at the old current, sagged 8 mV and rang back over hundreds
  of ns. The ring ran 0.4 to 0.7% slow and cancelled most of the 110 ps sweep, so the phase moved 190
  degrees in 22 edges instead of 520.
- Each transfer keeps about 40% of the previous held difference (carry-over 0.46 by the fit), so the held
  difference lagged the sweep and looked offset.
- The read time was not a cause (1, 2, 3 and 6 ns after the edge agree within 1 mV).

Fix: the bench warms the regulator for 400 ns on the whole deck at the trimmed vctrl and trims again, and
finds the lock point by fitting the samplers' delay, carry-over, gain and offset to a sweep whose phase repeats
on every second edge. The ff sweep then spans 423 degrees and the closed loop runs.
