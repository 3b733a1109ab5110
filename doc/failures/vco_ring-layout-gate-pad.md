# vco_ring layout: gate contact pad too close to the drain strips

The drawing script checks every pair of nets on Metal1, Metal2, Metal3 and poly for spacing before
the GDS is written. Its first run reported every gate pad 0.17 um from the source/drain strips of
its own device, under the 0.18 um of M1.b: the Via1 landing was 0.32 um tall on a gate pad that
starts 0.18 um past the active area.

Fix: the Via1 landing on Metal1 is 0.32 um wide and 0.30 um tall, which still holds 0.05 um around
the via on two sides and the 0.09 um2 of M1.d. The check then reported nothing.
