# qbuf duty on the ring's real swing

The first-cut qbuf was a plain inverter pair with its input threshold near vdd/2 (about 0.6 V). Its bench drove
it with a 0-to-vdd square and read a duty of 49.9%. On the ring the same buffer reads 22.7% in the 600 MHz
band and 19.2% in the 450 MHz band at tt (`signoff sim signoff/bauquad.toml qbuf --corner tt` with the first-cut
ip/qbuf.spice, schematic).

The cause is the ring's waveform. A ring node runs from about 0.02 V to 0.77 to 0.96 V depending on band and
corner, with a fast fall and a slow rise, so it spends most of the period low. A threshold at 0.6 V sits on the
slow top. Because ck180 is ck0 delayed by half a period, the only level at which one fixed threshold gives
exactly half a period is the level where ck0 and ck180 cross. That level is 0.08 to 0.28 V over bands and
corners, well below the mid-swing (0.38 to 0.51 V). At tt a threshold at the mid-swing would give about 37%.

The fix is an AC-coupled input stage that biases itself from its own output, so that its threshold settles
between the waveform's mean and the crossing level whatever the ring's levels (doc/blocks/qbuf.md).
