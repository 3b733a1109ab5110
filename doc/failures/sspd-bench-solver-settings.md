# sspd: the gain moves with the solver's tolerance and step

The sspd bench was cut for CI time with reltol 1e-3 and a 20 ps step limit in the pilot and placed
runs. At tt the gain then read 1.294 V/rad in the 600 MHz band and 1.916 in the 450 MHz band, against
1.218 and 1.796 at reltol 1e-4 with the same step limit. Only 0.009 V/rad of change is allowed. The
droop and carry-over moved by less than 0.005 mV and 0.0001%.

A second try ran the search, the pilot and runs 0 and 1 at 1e-3 and only runs 2 and 3 at 1e-4. Run 0
then landed 10.4 degrees from its crossing instead of 1.5, and the gain read 0.81 V/rad, because runs 2
and 3 no longer sat either side of the lock point.

Cause: the gain is a difference of two held values 20 ps apart, so an error of about 1 mV or 0.3 ps
in either run moves it by several percent. The placed runs also rely on every run repeating the
pilot's trajectory from the same start, which breaks when the runs use different tolerances.

Fix: the bench keeps signoff's reltol of 1e-4 in every run. Hand runs with ngspice on the tt deck
that signoff wrote (extracted ring, commit 5e32513 with the bench's changes) made these figures.
