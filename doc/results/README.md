# Recorded sign-off tables

Run: the whole `bash .ci/run` on a clean clone of commit 040b36e

values.csv and report.json are signoff's output for signoff/bauquad.toml from that run, copied unchanged
from build/signoff/bauquad/spec/values.csv and build/signoff/bauquad/report.json, and model/ss/noise_budget.json
is the model bench's noise budget at ss from the same run (build/signoff/bauquad/spec/model/ss/), from which
the datasheet draws its phase-noise plot. The run took 3,757 s of wall time and 328.4 core-minutes of CPU on
8 cores and exited 0. Its `signoff run` gave SIGNOFF OPEN for bauquad (54 of 66 rows passed, every failure on
the pending list, 3 of 3 faults caught) and SIGNOFF PASS for vco_ring, and its 770 tests passed. The figures
are from the extracted ring, the schematic and the model, bench by bench, as the datasheet's source column
gives them, and signoff's netlist column calls every transistor-level row "schematic".

`make datasheet` (tools/datasheet.py) reads these files when no run is left in build/signoff/bauquad, so the
datasheet can be made from a fresh clone. They are replaced together, only by the tables of another whole
run, and the line beginning "Run:" above names that run for the datasheet.

The pending reasons inside report.json are those of signoff/pending as the run read it. The datasheet lists
the reasons of the current signoff/pending.
