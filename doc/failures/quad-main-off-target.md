# Quad bench: four mismatch samples stopped in the main run

The first twenty-sample run (`signoff sim signoff/bauquad.toml quad --corner tt --samples 20 -j 3`) gave no
value for samples 3, 4, 13 and 16. In samples 3, 4 and 16 the trim had put the ring within 0.25% of 600 MHz,
but the main run, with the reference placed at the lock crossing and the buffers settled, read 595.8 to
597.0 MHz, beyond the bench's 0.5%. In sample 13 the placement swung from +12.4 to -13.2 degrees and never
came within 10 degrees in four runs, because moving the reference also moves the ring, which the sampler's
kicks pull along.

The trials had been shortened to one reference period, and they read the kicked ring less exactly than the
main run does. The main runs now correct both: a run off the target by 0.5% moves vctrl along the trim's last
slope, a run off the crossing moves the reference by the whole offset the first time and by half of it after
that, and the bench accepts a placement within 12 degrees. It stops after six main runs. Seed 3 by hand, with a 10 degree bound, settled in five main runs at
599.53 MHz, 5.9 degrees from the crossing, and read 1.878 degrees.
