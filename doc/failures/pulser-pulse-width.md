# pul came out 3% short

With pul taken as first AND second_b straight from the flip-flops, pul lasted 0.970 of a ring period at tt.
The rise follows Q of the first flip-flop, which is about 40 ps slower than the Q_N output that ends the
pulse. A NOR of first_b and second was also short (0.965 with nor2_1, 0.987 with nor2_2), because of its
slow series PMOS.

The fix is two sg13g2_inv_1 between second_b and the AND gate, which delay the falling edge by about as much.
pul_ratio is now 1.005 to 1.013 over corners.
