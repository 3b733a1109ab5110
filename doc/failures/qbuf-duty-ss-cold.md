# qbuf duty above 55% at ss_cold

At the crossing ss_cold (ss, -40 C, vdd 1.14 V) the ring-driven bench reads 56.40% in the 600 MHz band and
51.63% in the 450 MHz band (`make crossings BLOCK=qbuf`, schematic). The three corners read 46.03 to 54.35%.

The self-biased input stage removes only part of the dependence on the ring's shape and on its own threshold,
because the loop that sets its gate has a gain of about one. The figures over corners and crossings span
10.4%, so moving the input stage's threshold shifts one end out as the other comes in.

It is not fixed. The fix is an integrating loop that holds the mean of out at vdd/2 (doc/attempts/qbuf.md,
attempt 3), once it settles fast enough from the buffers' DC state. The miss is listed in signoff/pending.
