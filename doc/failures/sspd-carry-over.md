# sspd: part of each hold carried over to the next

On the ring-driven bench the first-cut sampler kept about a third of the previous held difference in the
next one, and its gain at the lock point at ff (600 MHz band) was 1.57 V/rad, over the 1.5 V/rad limit.

The transfer switch shares the hold capacitor's charge with vs, which holds its old value through the
whole track phase. vs carries about 10 fF of wire and the transconductor's gates against 22 fF on the hold
node, so roughly 30% of the previous sample stayed in every new one. This is a discrete-time pole in the
detector, and a slow phase sweep (as in the lock bench's placement) reads a lagged, compressed held
difference. It is not a DC offset. The mean of the held difference at the rising and falling crossings
was within 8 mV of zero at tt and ff.

We added an equalizer across vs_p and vs_n that is on while ref is low, so every transfer starts from a
zero difference, and enlarged the hold and dummy capacitors from 20 to 29 fF to keep most of the sample
through the transfer. The carry-over then reads near zero, and the gain at ff falls into the limit.
