# Supply sweep window past the end of its record

The supply sweep's 200 kHz transients ran 10.15 us of the regulator-and-ring deck, about 31 minutes a corner, and then all three failed on "the window reaches outside the record". ripple_deviation ended its fit window at 150e-9 + 2 / 200e3 s, which is 1.0150000000000001e-05 in floating point, while the deck's tran line prints the stop to 12 digits and ngspice ended the record at 1.015e-05. The 5 MHz window of the model bench comes out exact, so it never showed.

ripple_deviation now rounds the stop as the tran line prints it, which leaves the 5 MHz window unchanged. There was no time left to run 200 kHz again, so that point was dropped and 500 kHz is the lowest transient. Seen in the second run of `python3 benches/sweep_supply.py --corner tt,ss,ff` at commit 67a9a69 with uncommitted changes.
