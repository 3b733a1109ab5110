# Recorded sign-off tables

Run: the whole `bash .ci/run` on a clean clone of commit 0596e07

values.csv and report.json are signoff's output for signoff/bauquad.toml from that run, copied unchanged
from build/signoff/bauquad/spec/values.csv and build/signoff/bauquad/report.json. The run started at
04:00:30 UTC on 2026-12-23 and took 5,401 s of wall time on 8 cores. Its `signoff run` gave SIGNOFF OPEN for
bauquad (48 of 61 rows passed, every failure on the pending list, 3 of 3 faults caught) and SIGNOFF PASS for
vco_ring, and its tests passed, but the run exited 1 because its datasheet step stopped on the stretch row
logic_area, which has no limit and reads "measured". The generator was fixed in the next commit and made the
datasheet from this run's tables without a new run. The figures are from the extracted ring, the schematic
and the model, bench by bench, as the datasheet's source column gives them, and signoff's netlist column
calls every transistor-level row "schematic".

`make datasheet` (tools/datasheet.py) reads these files when no run is left in build/signoff/bauquad, so the
datasheet can be made from a fresh clone. They are replaced together, only by the tables of another whole
run, and the line beginning "Run:" above names that run for the datasheet.

The pending reasons inside report.json are those of signoff/pending as the run read it. The datasheet lists
the reasons of the current signoff/pending.
