# The larger buffers lift the ring's low level at ss

The buffers of commit 5faa254 (input stage 9.9u and 4.5u at 0.39u, 97 fF coupling) load each phase with
about 30 fF through the coupling capacitor, where the first cut loaded it with about 3 fF. The ring then
runs 600 MHz at ss in its top band at vctrl 0.474 V, close to its highest speed, and its swing no longer
reaches down as far. `signoff sim signoff/bauquad.toml vco --corner tt,ss,ff -j 3` read ring_low_600 at
0.104 of vreg at ss (at most 0.1), with every other vco row met (fmax 757 MHz, drift_cover_up 26.2% at ss).
The sizes of commit 6442e00 (input stage 6.6u and 3u at 0.26u, 55 fF coupling) read 0.101 there
(`signoff sim signoff/bauquad.toml vco --corner ss`), so a lighter input stage alone does not clear it.

We kept the buffers of commit 5faa254, because they bring the worst mismatch sample from 7.3 to 3.1 degrees
and meet quad_error_corners, and ring_low_600 stands on the pending list. The fix belongs to the ring: more
speed in its top band at ss, so that 600 MHz sits lower in the band, where the swing is full.
