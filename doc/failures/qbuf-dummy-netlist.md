# qbuf_dummy missing from the bench netlist

The first qbuf bench stopped with "unknown subckt" for qbuf_dummy. signoff builds a cell's netlist from
`.subckt qbuf` and the subcircuits that qbuf instantiates. qbuf_dummy is not used by qbuf, so it was left out.

We now include ip/qbuf.spice in each bench that needs the dummy. signoff drops the deck's own copy of qbuf and
keeps qbuf_dummy. The top netlist and the lock bench will need the same include, or qbuf_dummy must be made
reachable some other way.
