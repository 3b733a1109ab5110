# Quasi-static supply sweep above the regulator's loop

The first supply sweep took every ripple frequency below 1 MHz quasi-statically, from the ring's frequency at vdda plus and minus 10 mV with the regulator's operating point found again at each. Its check against the 1 MHz transient failed by a factor of about 20 at every corner: 5.9 against 115.8 kHz peak at tt, 12.1 against 238.5 kHz at ss and 3.2 against 81.6 kHz at ff.

The cause is the regulator and not the frequency fit. It rejects a slow change of vdda well (vreg moved about 0.02 mV for 10 mV at tt, near -54 dB), but at 1 MHz vreg carried a sine of 0.34 mV peak at tt, 1.05 mV at ss and 0.28 mV at ff (-29, -20 and -31 dB), in phase with vdda. At 1 MHz the ripple is therefore not slow against the regulator's loop, and the quasi-static figure understates the ring's deviation there.

We moved the transients down to 500 kHz (two periods, 4 us of ring) and keep the quasi-static method for 10 and 100 kHz only, with the check made at 500 kHz. A transient at 200 kHz was tried and lost to a rounding fault (sweep-window-rounding.md). Figures from that first run of `python3 benches/sweep_supply.py --corner tt,ss,ff` at commit 67a9a69 with uncommitted changes (regulator-and-ring deck, extracted ring, other blocks schematic), stopped after its 1 MHz points. vreg's amplitudes were fitted by hand on that run's waves.
