# vco_ring layout: resistor spacing and small via landings

The first DRC of the drawn ring also reported:

- Sal.b (0.42 um) between the resistor rows, whose SalBlock shapes were 0.40 um apart at a 1.8 um
  row pitch. The rows are now 2.0 um apart.
- M2.d (0.144 um2) on the via stacks that tie the phase group's vss shields to the vss rails, where
  the Metal2 landing was a bare 0.30 by 0.20 um pad. Each stack now has a short Metal2 line.
- V2.a on two overlapping Via2 shapes, 0.1 um apart, where the converter's vtune jumper crossed
  switch 3's vtune line beside that switch's own jumper. The converter's jumper now runs on
  switch 3's jumper.

After these three fixes DRC reported no violation.
