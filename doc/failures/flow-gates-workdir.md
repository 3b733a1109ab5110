# Flow: gate-level bench lost its image with a relative folder

The first gate-level run of the logic bench, with `--workdir build/flow_gates_synth`, compiled the netlist but vvp
stopped with "Unable to open input file". The bench passes the image's path as given and starts vvp inside the work
folder, so a relative folder was counted twice. The RTL runs never showed it because their default folder is
absolute. benches/logic/run.py now resolves the work folder before it builds, and the same netlist then ran all 19
cases clean.
