# vctrl moves more than 50 mV when the reference stops at ff

## What failed

With pll_ctrl at d847515 and the reference stopped for 40 cycles after lock, the model's vctrl moved
50.6 mV at ff (41.5 mV at tt, 35.4 mV at ss), over the 50 mV of design review R4.

## Cause

Once the reference stops, the PFD holds dn and the helper sources its 46 uA until the pumps are disabled.
pll_ctrl at d847515 disabled them on the fifth divider edge after the last reference edge, about three divider
periods of pumping into 37.6 pF at ff. The same run failed pumps_off_without_reference once, because that edge
came four divider periods plus the ref-to-div skew after the last reference edge.

## Fix

pll_ctrl at 1f97c14 disables the pumps one divider edge earlier. With it (as committed at 8bafd16) vctrl
moves 26.3 mV at tt, 22.2 mV at ss and 32.4 mV at ff, and pumps_off_without_reference no longer fails. Run:
`python3 model/coldstart.py --params tests/cases/model_params_ff.json --workdir DIR`, model.
