# Quad bench: vctrl jumped by vreg at the start of every run

The first hand run of the quad bench at tt found band 24 at 110 MHz instead of near 600 MHz, with ck0 and
ck180 resting near 0 V for most of each cycle. vctrl read 1.72 V from the first time step on, though its
source and its initial condition were both 0.55 V.

The deck gave vreg from a source but set no initial condition on the vreg node. With uic, ngspice starts
every node without one at 0 V, so the filter's capacitors from vctrl to vreg were charged to 0.55 V, and when
vreg took its source value vctrl rose by the whole of vreg. The tuning converter then turned the pull-ups
almost off. benches/qbuf.sp sets v(vreg) for the same reason.

The bench now sets v(vreg) and v(vring) at the regulator's level next to the ring's kick, and vctrl sits at its
source value from the first step.
