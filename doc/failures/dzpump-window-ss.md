# dzpump: silent window too close to 3 ns at ss

With the timer resistor at w=0.5u l=30u the timer alone took 3.16 ns at tt, which would have put the window near 2.6 ns at tt and over 3 ns at ss. At l=24u the bench gave 2.20 and 2.25 ns at tt, 2.75 and 2.85 ns at ss, and 1.75 and 1.80 ns at ff, so ss had only 0.15 ns of margin.

The cause is the passive corner, which moves rppd and cap_cmim together by about 10% each (20% on RC), and it adds to the slow transistors at ss. The longer reset pulse at ss takes back only part of it. We shortened the resistor to l=22.5u, which centres tt near 2.1 ns and leaves at least 0.25 ns of margin to both limits at the three corners.
