# Quad bench: no qbuf_dummy in signoff's netlist

The first run through signoff stopped at its first transient with "unknown subckt: qbuf_dummy". signoff's
netlist carries the listed cells, and qbuf_dummy is a second subcircuit in the qbuf file that no listed cell
uses. Hand runs had passed because they include every file of ip/.

The bench now includes ip/qbuf.spice after signoff's netlist, as the lock bench does. ngspice ignores the
second qbuf definition, so the buffers simulated are those of signoff's netlist.
