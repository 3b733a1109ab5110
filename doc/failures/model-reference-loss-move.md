# vctrl moves more than 50 mV when the reference stops at ff

## What failed

With the reference stopped for 40 cycles after lock, the model's vctrl moved 50.6 mV at ff (41.5 mV at tt,
35.4 mV at ss), over the 50 mV of design review R4.

## Cause

Once the reference stops, the PFD holds dn and the helper sources its 46 uA until the pumps are disabled.
pll_ctrl disables them on the fifth divider edge after the last reference edge, about three divider periods
of pumping into 37.6 pF at ff. The same run fails pumps_off_without_reference once, because that edge comes
four divider periods plus the ref-to-div skew after the last reference edge.

## Fix

Open, for the sequencer's owner. We estimate that disabling the pumps one divider edge earlier removes about a third
of the charge. Run: `python3 model/coldstart.py --params tests/cases/model_params_ff.json --workdir DIR`,
model, with rtl/pll_ctrl.sv.
