# Datasheet: phase-noise plot drawn from another run

The datasheet named the whole run at 0596e07 for every figure and gave jitter_rms 27.267 ps at ss, while its phase-noise plot read 27.17 ps in its legend. The plot had been drawn by `make phase-noise-plot` from a hand run of the model bench, because that target read whatever budget it was given and wrote into doc/plots, and the generator only checked that a PNG was there. Design review R23 found it, together with the logic slacks standing in the tt column.

tools/datasheet.py now takes the noise budget from the named run's own model folder (model/ss/noise_budget.json beside values.csv, so build/signoff/bauquad/spec/model/ss/ after a whole run) or from --noise-budget. It refuses a missing or garbled budget, a budget at another corner, and a total that differs from any printed model.jitter_rms_ps row at ss by more than half of the last printed digit. It then draws plots/phase_noise_ss.png beside the datasheet through benches/plot_phase_noise.py, with the run and its total in the title, the caption and the PNG's text chunks. `make phase-noise-plot` writes to build/plots only. The slacks, which the flow takes as the worse of its slow and fast Liberty and signoff files under tt, stand in a column of their own.

The record in doc/results holds no budget yet, so `make datasheet` from the record stops until the next whole run's budget is kept there as doc/results/model/ss/noise_budget.json.
