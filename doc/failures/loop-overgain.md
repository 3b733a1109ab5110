# Loop over-gained after the ring's wide windows

The first rescale for the ring's Kvco of about -1.5 GHz/V lengthened the transconductor's degeneration from
165 to 580 um, which cut its DC gm from 9.2 to 3.5 uS. The lock bench at tt then read locked = 0: the 25 ps
step was corrected only to 1.23 degrees and the error moved 0.33 degrees over the last 16 cycles.

Cause: the gm that the loop sees is the charge per pul over the held difference, and the sampler's equalizer
steps the pair's input every cycle. The capacitance at the pair's sources passes that step around the
degeneration resistor, so the pulsed gm stayed at 7.9 uS and the loop ran at 1.5 to 4.8 times the plan's gain.

Fix: the degeneration is back at 165 um and the output mirrors copy an eighth of the fold currents. The pulsed
gm is 2.19 uS at tt, the loop's gain 0.55 to 1.17 times the plan's, and the same deck locks at tt. New gm
settings are judged by gm_pulse_us, not gm_us.
