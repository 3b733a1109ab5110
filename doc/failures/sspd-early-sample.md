# sspd: sample taken well before the reference edge

With 1 um / 2 um track switches and 25 fF hold capacitors, the held difference at the ring crossing
was -380 mV and the slope there only 0.70 V/rad.

The CMOS switch is only weakly on near mid-rail (about 4 kohm), so the hold node lagged the ring by
about 100 ps. Both switch halves also open when ref has risen only about 0.2 V. The sample was
therefore taken 20 to 30 degrees early, on the rounded part of the phase, where the slope is low.

We doubled the switches and reduced the capacitors to 20 fF, which halved the lag. The remaining
offset is common to both sides and only moves the lock point. The bench now reads Kpd at the lock
point, where the held difference is zero, which is the slope the loop actually sees (1.27 V/rad at tt).
