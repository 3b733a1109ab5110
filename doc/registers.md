# Registers

The register block is part of pll_ctrl and runs on the reference clock. A write is taken on the rising edge of ref_clk while reg_we is high. reg_rdata follows reg_addr without a clock. Writes are taken from the first reference edge after rst_n rises. Bits that are not listed read 0 and ignore writes, and so do addresses 0x5 to 0xF.

| Address | Register | Bits | Field | Access | Reset | Description |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | [1:0] | ratio | rw | 2 | Divide ratio N = 6 + ratio, driven on s. A write that changes it restarts the sequence from the band search. The value 3 is not used (the counter then divides by 8, which was not simulated). |
| | | [2] | band_override_en | rw | 0 | The next band search is replaced by BAND_OVERRIDE, and the band is not retried. |
| | | [3] | restart | w | 0 | Writing 1 restarts the sequence from the band search. Reads 0. |
| 0x1 | BAND_OVERRIDE | [4:0] | band | rw | 0 | Band used in place of the search while band_override_en is set. |
| 0x2 | STATUS | [0] | locked | r | 0 | The locked output. |
| | | [1] | lost_ref | r | 0 | The reference was lost and the sequence has not yet restarted the helper. |
| | | [2] | cal_failed | r | 0 | No band reached the target. The nearest band is held with both pumps off. |
| | | [3] | lost_lock | r, write 1 to clear | 0 | Set whenever lock is lost (a count error, a fire pulse or a lost reference). It stays set until 1 is written to it. |
| | | [7:4] | state | r | 0 | Sequencer state, coded as in the pll_ctrl note. |
| 0x3 | BAND | [4:0] | band | r | 16 | Band in use (band4 ... band0). |
| 0x4 | COUNT | [7:0] | count | r | 0 | Divider edges in the last count window that closed (search, helper, lock or watch window), limited to 255. |

A restart or a change of ratio written during the fast start or the preset is not repeated, because the band search that follows already runs at the new ratio. BAND_OVERRIDE and band_override_en take effect at the next band search (after reset, a restart or a change of ratio), so the band never changes while locked.
