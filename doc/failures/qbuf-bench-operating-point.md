# Operating point of the ring-driven qbuf bench

The first ring-driven qbuf bench kicked the ring with ck0 at vreg, ck180 at 0 and ck90 and ck270 at vreg/2, and
let ngspice find the operating point before each transient. The buffers on ck90 and ck270 then held their
outputs at mid-rail, and with the pulser's kit flip-flops clocked at mid-rail the operating point had not
converged after 6 minutes.

With the kick moved to the 45 degree point (ck0 and ck90 at vreg, ck180 and ck270 at 0) every buffer output
sits at a rail, but the operating point still converged only through source stepping, with the first-cut
buffer as with the new one. At ss it failed on the second trial of the band search.

Every transient of the bench now starts with uic from .ic levels on the ring's four nodes, vreg, vctrl and the
loop filter's nodes. The kit's cap_cmim has an inner node behind its 55 mohm series resistor, and uic starts it
at 0 V unless it is given too. Without it the filter's capacitors started discharged, vctrl started near 0 V,
and the ring ran 9% fast for the whole run.
