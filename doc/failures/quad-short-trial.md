# Quad bench: the band search read the ring fast

The first band search read the ring over five cycles from 6 ns after the kick, as the vco bench does for the
ring with light loads. Its trim put the ring at 600.8 MHz, but the main run of the same deck read 573.9 MHz
from 60 ns on, 4.5% slow, so the trim had to start again and the bench failed its 0.5% check.

With the four buffers, the sampler and the pulser on the phases, the ring's period falls for about 15 ns
after the kick (626 MHz at 7 ns, 580 MHz at 12 ns, 570 MHz from 17 ns on at band 24, tt). Every sampler edge
then moves single periods by up to 3%. The trials now read the frequency from 20 ns over two whole reference
periods (26.7 ns), and the main run's frequency agrees with the last trial to within 0.1% at tt.
