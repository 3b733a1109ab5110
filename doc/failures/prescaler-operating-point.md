# Prescaler: operating point fails with the clock standing still

## What failed

The first divider bench stopped at ff for three of its four runs with "Transient op failed, timestep too small". After a first fix it stopped the same way at ss under `make bench`, which adds reltol=1e-4. No figure was printed for those runs.

## Cause

With a static clock most TSPC nodes have no DC path. While the prescaler clock is high, a1, b1, a2 and b2 can only discharge, and the stack nodes between two off devices float. Their voltage is then set by leakage alone, which at ff and -40 C is far below gmin, and the Newton iteration cannot settle the loop from q1b through a1 and b1 back to q1b.

## Fix

- A weak PMOS keeper (w=0.15u l=1u) holds each precharged node (b1, b2) high while its output is low. This is the usual domino keeper and it costs nothing at speed. It cleared the ff failures.
- The bench raises the DC iteration limit (itl1=1000).
- The bench source starts high, so the prescaler clock is low at the operating point. With the clock low, stage one is a static gate and stage two is precharged, and the operating point converges at every corner.

The closed-loop deck also starts from an operating point. If the ring and qbuf leave the prescaler clock high there, the same failure can return, and that deck will need itl1=1000 or a clock that starts low.
