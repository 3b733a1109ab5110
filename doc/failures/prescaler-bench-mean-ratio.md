# Prescaler: exact ratio rows missed by a few parts per million

With the prescaler clocked through a qbuf, the divider bench printed ratio_6 = 6.00004 at ff and 5.99998 at tt,
and the rows, which ask for exactly N, were missed. The bench printed the mean of the measured periods in input
cycles, and with the buffer between the source and the prescaler that mean moves in the fifth digit. Each
period is still checked to lie within 0.05 cycles of a whole number, and the bench now prints that number.
