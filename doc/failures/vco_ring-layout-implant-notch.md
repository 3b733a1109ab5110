# vco_ring layout: pSD notches between PMOS

The kit's PMOS PCell draws its own pSD 0.18 um past its active area. With 0.6 um between the
PMOS of a row, each gap left 0.24 um between two pSD shapes, and the first DRC reported 32 pSD.b
errors (0.31 um) in the stage, switch and converter rows.

Fix: one pSD rectangle is drawn over each PMOS row, from the first device to the last, so the gaps
are filled. DRC then reported no pSD error.
