# sscp: cascode bias left the mirrors in triode

The first cut gave about 5 uS instead of 10 uS and an offset of 0.16 uA at zero input.

The cascode bias resistors were drawn 15 um long, which is about 8 kohm of rppd, not the 30 kohm
intended. The PMOS mirror devices then had only 60 mV across them and the NMOS output device 63 mV,
so the loads ran in triode and the input pair lost its drain headroom.

We lengthened both resistors to 58 um (about 30 kohm). Each mirror device now keeps about 150 mV,
gm is 9.5 uS at tt and the offset is small.
