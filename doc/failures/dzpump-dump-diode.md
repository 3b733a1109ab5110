# dzpump: sink dump node collapsed

The diode-connected PMOS that takes the sink current while up is off was first drawn at w=1u l=0.5u. It cannot carry 43 uA with a sensible gate drive, so the dump node sat at 0.18 V at tt. Every switch-over to vctrl then had to lift the sink drain by about 0.4 V, which adds charge sharing on each pulse with dz low.

The diode is now w=8u l=0.5u and holds the dump node at 0.58 V, close to the middle of the tuning window. The NMOS diode on the source side (w=2u l=0.5u) holds its node at 0.55 V.
