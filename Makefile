CORNER ?= tt
BLOCK ?= vco
CONFIG := signoff/bauquad.toml
PYTHON ?= python3

# Benches that belong to each block
BENCHES_ldo := ldo_start ldo_psrr vreg_line vreg_peak ldo_band_step
BENCHES_pfd := pfd_dz
BENCHES_dzpump := pfd_dz
BENCHES_prescaler := divider
BENCHES_counter := divider
BENCHES_vco_ring := vco
BENCHES_sscp := sscp sscp_settings
benches = $(or $(BENCHES_$(BLOCK)),$(BLOCK))

.PHONY: bench crossings lock model loop-behavioural swaps test signoff pending logic lint layout extract layout-plot \
	flow gates sweep-supply datasheet phase-noise-plot

bench:
	@for b in $(benches); do signoff sim $(CONFIG) $$b --corner $(CORNER) || exit 1; done

crossings:
	@for b in $(benches); do for corner in ss_cold ff_hot; do \
	  signoff sim benches/crossings.toml $$b --corner $$corner || exit 1; done; done

lock:
	signoff sim $(CONFIG) lock --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

loop-behavioural:
	$(PYTHON) benches/lock.py --corner $(CORNER) --workdir build/loop-behavioural \
	  --behavioural ldo,bias,vco_ring,qbuf,pulser,sspd,sscp,pfd,dzpump,prescaler,counter,lpf

swaps:
	$(PYTHON) benches/swaps.py --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: extract
	signoff run signoff/vco_ring.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

logic:
	$(PYTHON) benches/logic/run.py --check

# pll_ctrl through OpenROAD-flow-scripts at the slow and fast corners, then the logic bench on its
# routed netlist
flow:
	$(PYTHON) flow/run.py

gates:
	$(PYTHON) benches/logic/run.py --check --gates build/flow/results/ihp-sg13g2/pll_ctrl/base/6_final.v \
		--workdir build/gates

# Supply-induced jitter against ripple frequency at every corner (doc/supply_sweep.md)
sweep-supply: extract
	$(PYTHON) benches/sweep_supply.py --corner tt,ss,ff

# The datasheet from the last signoff run's tables, or from the record of the named run. It draws
# plots/phase_noise_ss.png beside itself from the same run's noise budget.
datasheet:
	$(PYTHON) tools/datasheet.py --output $(or $(DATASHEET),doc/datasheet.md)

# A model bench run's budget at ss for a look while designing (by default from `signoff sim`). It goes to
# build/plots, because the datasheet's plot is drawn by the datasheet from its own run.
NOISE_BUDGET ?= build/signoff/bauquad.sim.model/spec/model/ss/noise_budget.json
phase-noise-plot:
	$(PYTHON) benches/plot_phase_noise.py $(NOISE_BUDGET) build/plots/phase_noise_ss.png

# A latch would show up as a DLATCH or SR cell after synthesis.
lint:
	verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top pll_ctrl; select -assert-none t:\$$_DLATCH* t:\$$_SR_*"

layout:
	$${PYTHON_EXE:-python3} layout/vco_ring.py build/gds/vco_ring.gds

# The loop benches simulate Magic's extraction with each drawn transistor's fingers joined into one
# device, as the kit models a multi-finger transistor (doc/blocks/vco_ring_layout.md). The layout
# fault rebuilds the drawing alone, so this is a target of its own.
extract: layout
	signoff extract signoff/vco_ring.toml vco_ring
	$${PYTHON_EXE:-python3} layout/join_fingers.py build/extracted/vco_ring.spice build/extracted/vco_ring_joined.spice

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/gds/vco_ring.gds doc/plots/vco_ring_layout.png
