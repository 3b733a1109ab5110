# Recorded sign-off tables

Run: the whole `bash .ci/run` on a clean clone of commit abc6cf2

values.csv and report.json are signoff's output for signoff/bauquad.toml from that run, copied unchanged
from build/signoff/bauquad/spec/values.csv and build/signoff/bauquad/report.json. The run started at
22:59:52 UTC on 2026-12-22, took 4,504 s of wall time on 8 cores and exited 0, with SIGNOFF OPEN for
bauquad and SIGNOFF PASS for vco_ring. The figures are from the extracted ring, the schematic and the model,
bench by bench, as the datasheet's source column gives them, and signoff's netlist column calls every
transistor-level row "schematic".

`make datasheet` (tools/datasheet.py) reads these files when no run is left in build/signoff/bauquad, so the
datasheet can be made from a fresh clone. They are replaced together, only by the tables of another whole
run, and the line beginning "Run:" above names that run for the datasheet.

The pending reasons inside report.json are those of signoff/pending as the run read it. The datasheet lists
the reasons of the current signoff/pending.
