# pll_ctrl attempts

The rows are logic_bench (logic.failures at most 0) and logic_reset (logic.unknown_outputs at most 0). The runs are `make logic` on the model with typical parameters, and the logic bench has no corners.

## Attempt 1

The first RTL and bench gave failures = 26 and unknown_outputs = 0.

- The ratio written on the first reference edge after reset was lost (doc/failures/pll_ctrl-ratio-after-reset.md), so the six starts at N = 6 and 7 and the R2 case ran at 600 MHz.
- The bench expected the helper 615 cycles after fast rose rather than after reset, so every timed start missed by the reset synchroniser's latency. The bench was wrong and now counts from reset.
- In the reference-stop case lock stayed flagged without a reference (doc/failures/pll_ctrl-locked-without-reference.md), the helper restarted on returned cycle 63, and vctrl was judged two divider edges after the pumps stopped, while the pump's drop across R was still decaying (78 mV against 41 mV held).
- COUNT was read on the cycle of lock, when it still held the 128-cycle lock window rather than a watch window. The bench was wrong.

## Attempt 2

The register group is released by rst_n, locked is gated with the pumps, and the return wait is 56 cycles. The bench counts from reset, judges vctrl from the eighth divider edge after the pumps stop and reads COUNT 40 cycles after lock. The result is failures = 0 and unknown_outputs = 0, and both rows are met in `signoff sim signoff/bauquad.toml logic --corner tt`.

## Attempt 3

The cold-start runner (`python3 model/coldstart.py --params tests/cases/model_params_ss.json`, and ff) counted 3 assertions of pumps on at the fifth divider edge after the reference stopped (doc/failures/pll_ctrl-pumps-off-late.md). The reference count now moves on the rising edge and enters the divider domain on div's falling edge, and locked waits for a second quiet divider edge. The logic bench gives failures = 0 and unknown_outputs = 0 with vctrl moving 26.4 mV in the R4 case (41.4 mV before), and the runner counts no such assertion at tt, ss or ff.
