# sscp: NMOS pair off at the ring's crossing

On the ring-driven bench the first-cut pump gave 2.81 uS and a linear range of 0.025 V at tt (600 MHz
band), against 9.53 uS and more than 0.4 V on its own bench.

The ring crosses low, and the sampler holds at 0.1 to 0.37 V over the corners and bands. The first cut
had an NMOS pair with split tails, benched at a 0.6 V common mode. At 0.19 V its gates are below
threshold, the tails are in triode and the pair barely conducts.

We replaced it with a PMOS pair in its own wells, folded into NMOS sinks, with the same degeneration.
It holds gm within 6% from 0.1 to 0.5 V of common mode.
