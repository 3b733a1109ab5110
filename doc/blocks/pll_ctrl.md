# pll_ctrl

pll_ctrl starts the loop, searches the band, hands over to the sub-sampling loop and watches lock and the reference. It is synthesisable SystemVerilog in rtl/pll_ctrl.sv, with the two-flop synchroniser in rtl/pll_sync.sv. The sequencer and the registers run on the reference clock (75 MHz). A small divider-clock domain counts divider edges and watches the reference, and fire clocks a counter of its own. The registers are described in doc/registers.md.

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | reference, 75 MHz (ref_in) |
| rst_n | input | asynchronous reset, active low. The rails are up before it is released. |
| div_clk | input | divider output div, up to 250 MHz (1500 MHz into N = 6) |
| fire | input | dzpump flag, asynchronous, with runts down to 0.2 ns |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | input | register port, synchronous to ref_clk |
| reg_rdata[7:0] | output | read data, follows reg_addr |
| en_bias, en_ldo | output | high from the third reference edge after the release of reset |
| fast | output | regulator fast start |
| band[4:0] | output | band4 ... band0 |
| s[1:0] | output | swallow count, N = 6 + s |
| preset | output | vctrl preset to 0.46 vreg |
| en_fll, dz | output | helper pump enable and dead zone |
| en_ss | output | sub-sampling pump enable |
| locked, lost_ref, cal_failed | output | status |

Every output except reg_rdata comes from a flop. en_fll, en_ss and locked are also gated by flops of the divider domain, which act when the reference stops (below).

## Sequence

Times are in reference cycles of 13.33 ns and count from the first reference edge after reset.

| Code | State | Outputs high | Leaves |
|---|---|---|---|
| 0 | REGULATOR | fast, preset | after 75 cycles (1 us) |
| 1 | PRESET | preset | after 113 cycles, so the search starts 2.5 us after reset |
| 2 | SEARCH_SETTLE | preset | after 15 cycles (200 ns) following each band change |
| 3 | SEARCH_COUNT | preset | after 32 cycles for band4 to band2 and 128 for band1 and band0 |
| 4 | HELPER | en_fll | after 150 cycles (2 us) |
| 5 | HELPER_COUNT | en_fll | after 128 cycles, to HANDOVER, a band retry or CAL_FAILED |
| 6 | HANDOVER | en_fll, en_ss, dz | after 112 cycles (1.5 us) |
| 7 | LOCK_COUNT | en_fll, en_ss, dz | after 128 cycles, to LOCKED or a restart |
| 8 | LOCKED | en_fll, en_ss, dz, locked | on a bad watch window of 32 cycles |
| 9 | REF_LOST | none | when the divider domain has acknowledged the loss |
| 10 | REF_RETURN | none | after 56 cycles, on the 64th returned reference cycle |
| 11 | CAL_FAILED | preset, cal_failed | on a restart, a change of ratio or reset |

en_bias and en_ldo stay high in every state.

The band search is a binary search from band4. Each step sets the next bit, waits 200 ns for the regulator and counts divider edges. At the target the divider gives one edge per reference cycle whatever N is, so the target is the window length (32 or 128). The bit is kept when the count is at most the target. The search therefore ends on the highest band that is not too fast at the preset vctrl. It takes 427 cycles (5.7 us).

The preset is then released and the helper runs alone with its dead zone off. After 2 us the divider count over 128 cycles must be exactly 128. A short count steps the band up by one and a long count steps it down, and the helper step repeats. At most three retries are made. The sequence ends in CAL_FAILED when no retry is left, when the band is at the end of its range or when BAND_OVERRIDE forces the band. It then holds the band whose helper count came nearest to 128 since the search, keeps the preset on and both pumps off.

At handover en_ss and dz rise on the same edge. After 1.5 us of settling, lock is flagged when a window of 128 cycles counts exactly 128 with no fire pulse. In LOCKED every window of 32 cycles must count exactly 32 with no fire pulse.

Count windows close on the falling edge of the reference. The divider count is sampled there, at least 3 ns from any locked divider edge, so a locked loop counts exactly.

## Loss of lock, ratio change and restart

A bad lock or watch window restarts the sequence from the helper step, with the dead zone and the sub-sampling pump off and the band unchanged. Leaving LOCKED also sets lost_lock. The restarts are counted until lock is reached. A failure after three failed restarts (the fourth in a row) goes back to PRESET and a new band search.

A write of a new ratio or of the restart bit goes to PRESET, which leaves 1.5 us for the preset before the search. The band is only changed in the search, in a helper retry and on entering CAL_FAILED, and never while locked. It goes back to 16 at the start of the search, 200 ns before the first count.

## Loss of reference

The reference domain stops with its clock, so the divider domain watches the reference. A four-bit Gray count of rising reference edges is synchronised into the divider domain, its first flop on the falling edge of div and its second on the rising edge. Each rising divider edge checks whether the count has moved. At lock the falling edge of div comes two or three ring cycles after the reference edge, well clear of both reference edges.

- Both pumps go off on the fourth divider edge after the last rising reference edge at the latest (the third when div leads the reference). This is the first quiet divider edge after the synchroniser and the edge detector.
- locked falls one divider edge later, on the second quiet edge. A divider that runs faster than the reference can show a single quiet edge, and locked does not glitch on it.
- lost_ref rises on the 16th divider edge, after 13 quiet divider edges.
- When the reference returns, the reference domain enters REF_LOST, acknowledges the loss by a four-phase handshake, and counts returned cycles in REF_RETURN. The helper restarts on the 64th returned cycle, from the helper step (or from PRESET when the loss came during start-up or the search, or back to CAL_FAILED). lost_ref stays high until then.

The same detector also turns the pumps off for one divider cycle whenever two divider edges fall between rising reference edges, which can happen while the divider runs faster than the reference in the search or in the helper's acquisition. It never happens at lock.

## Clock-domain crossings

| Signal | From | To | Crossing |
|---|---|---|---|
| div_gray, 10-bit Gray count of divider edges | div_clk | ref_clk, falling edge | two flops on the falling edge |
| ref_gray, 4-bit Gray count of rising reference edges | ref_clk | div_clk | two flops (falling, then rising edge of div) and an edge detector |
| lost | div_clk | ref_clk | two flops, held until acknowledged |
| lost_ack | ref_clk | div_clk | two flops, the other half of the handshake |
| fire_gray, 2-bit Gray count clocked by fire | fire | ref_clk | two flops and an edge detector |
| rst_n release | pin | ref_clk, div_clk | two flops in each domain |

A runt on fire clocks its own counter, so it needs no reference edge to be caught. Only one flop of that counter has an input that differs from its output, and a runt that leaves it metastable still resolves to the old code or the new one. Four fire pulses between two samples would be missed, against at most one helper pulse in each reference cycle. The reference count has four bits because the divider can run as slow as a third of the reference during the search, and several reference edges between two divider edges must not look like none.

The register group is released by rst_n directly, so a write on the first reference edge after reset is taken. Its flops load their reset values unless written, so the asynchronous release is safe. The flow's constraints must treat every path into the first flop of a pll_sync instance as asynchronous, and div_clk and fire as clocks unrelated to ref_clk.

## Testbench

benches/logic/tb_pll_ctrl.sv closes the loops of the real pll_ctrl around bauquad_model (model/, typical parameters), in Icarus. benches/logic/run.py builds and runs it (`make logic`, and the signoff bench logic). The reference comes from a fixed grid of edges, and a stop skips edges without moving that grid. Every wait is bounded by a cycle count, and a time-out counts as a failure. Invariants are checked on every reference cycle of every case: no pump during preset, en_ss only with dz, locked only in the sub-sampling state, both pumps off with cal_failed, and no band change while locked. unknown_outputs counts samples, on every edge of either clock from the first reference edge after the first reset, at which an output is not 0 or 1.

| Case | What is checked | Result |
|---|---|---|
| start_n6, n7, n8, three reference phases each | fast for 75 cycles, helper on 615 to 620 cycles after reset, handover with en_ss and dz together, lock within 20 us at N times 75 MHz within 0.1%, 256 locked cycles with one divider edge each, no fire and no fall of locked, STATUS and BAND | lock at 15.13 to 15.14 us in band 4, 7 and 10 for 450, 525 and 600 MHz |
| band_short_r3 | after the search the ring is offset until the chosen band tops out 1.5% short. No lock in that band, a retry to the next band up, lock within 20 us | band 10 tops out at 590.46 MHz. Lock in band 11 at 18.84 us |
| no_band_too_slow, no_band_too_fast | ring offset by -60% and +150%. cal_failed and its status bit, both pumps off, nearest band held | failed at 11.93 us, band 31 and band 0 held |
| reference_stop_r4 | reference stopped low for 40 cycles while locked at 600 MHz. Counted from the last rising reference edge, pumps off within 4 divider edges and lost_ref on the 15th or 16th. vctrl held within 50 mV, helper restarted after 64 to 66 returned cycles, relock | pumps off at edge 4, lost_ref at 16, vctrl moved 26.4 mV, restart on returned cycle 64 |
| reference_gap_5_cycles | reference stopped for 5 cycles while locked. Pumps off within 4 divider edges of the last falling reference edge, no lost_ref, a restart from the helper step on the count error, lost_lock set, relock | pumps off at edge 3, relock 6.91 us after the restart |
| reference_stop_in_search | reference stopped for 40 cycles during the search. lost_ref, a new preset and search once it returns, lock at 600 MHz | lost_ref at edge 15, lock 14.95 us after the return |
| fire_in_lock_window_r2 | runts of 0.2 ns every 4 cycles from the first lock window. No lock while they come, the search again after 4 failed lock windows, lock once they stop | 4 windows failed, then the search, then lock |
| loss_of_lock | one runt while locked, then a 4% step of the ring. Lock dropped, restart from the helper step in the same band, lost_lock set, kept and cleared by writing 1, relock | pass |
| ratio_change_while_locked | ratio 0 written while locked at 600 MHz. Lock dropped at once, a new band search, lock at 450 MHz | lock 14.11 us after the write, band 4 |
| registers | reset values, field widths, read-only fields, restart reading 0, COUNT, the override without a search, a forced band that fails without retries, restart out of CAL_FAILED | pass |

Figures from `make logic` (model, Icarus 13), and the same from `signoff sim signoff/bauquad.toml logic --corner tt`, whose rows logic_bench and logic_reset are met:

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |

The run takes about 25 s for 528 us of simulated time.

Note that the model's ring extrapolates its tuning grid below vctrl 0.30 V down to 0 V, so a band reaches about 19% above its preset frequency. The 1.5%-short case therefore needs an offset of about -16%, and it locks in band 11 at vctrl 0.06 V, outside the tuning window.

## Negative controls

Both were run by hand on a copy of the worktree in /tmp, with `python3 benches/logic/run.py`.

| Change in the copy | failures | unknown_outputs |
|---|---|---|
| tests/faults/fault_logic.patch (the band retry steps away from the count error) | 4 (band_short_r3 2, no_band_too_slow 1, no_band_too_fast 1) | 0 |
| the reset of dz removed from the output flops | 0 | 608 |

The fault is entered in signoff/bauquad.toml as fault_logic on the row logic_bench. `signoff run signoff/bauquad.toml --only faults` was started once and ended with exit 143 after 5.5 minutes, while its clean baseline ran every row's bench at every corner. It was not run again.

## Lint and synthesis

`make lint` runs `verilator --lint-only -Wall` on rtl/, which is clean with one lint_off for the unused bits 7:5 of reg_wdata, and `yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"`, which must leave no latch. Yosys maps the design to 172 flip-flops and 717 other generic cells.

## Flow

pll_ctrl is placed and routed by the stock OpenROAD flow scripts on ihp-sg13g2 from flow/config.mk, with Yosys reading the RTL through read_slang. `make flow` (or the signoff bench flow, `python3 flow/run.py`) runs the flow from its own folder (build/flow by hand, the bench's folder under signoff), so nothing is written under FLOW_HOME. The flow is bounded at 25 minutes and uses two threads.

flow/constraint.sdc sets these clocks and budgets:

| Item | Value |
|---|---|
| ref_clk | 13.333 ns |
| div_clk | 4 ns, high for 1.333 ns: 1500 MHz into N = 6, above the loaded ring's fastest rate (1480 MHz at ff, band 31, vctrl at ground), with div high for two ring cycles |
| fire | a clock of its own at 13.333 ns, for its Gray counter |
| Gray crossings (ref_gray, div_gray, fire_gray) | at most 4 ns into the first flop of their pll_sync, clock latency left out (`set_max_delay -ignore_clock_latency`), hold not timed |
| other crossings | false paths into u_ack_to_div and u_lost_to_ref, from rst_n into div_clk and fire, and from div_clk to the outputs |
| uncertainty | 0.1 ns on every clock |
| inputs (reset and register port) | 2.667 ns max, 0.2 ns min against ref_clk, driven by sg13g2_buf_4 |
| outputs | 2.667 ns max, 0 ns min against ref_clk, 10 fF load |
| derates | 0.95 early, 1.05 late |

Clocks are propagated once the tree is built. The flow repairs both corners (CORNERS = slow fast, with the kit's 1.08 V 125 C and 1.32 V -40 C Liberty) and leaves timing repair after the tree to flow/post_cts.tcl, which reads the SDC again, repairs with a hold margin of 0.1 ns and legalises. The tree's leaves are clustered by 8 at most (Liberty's fanout limit), flow/tracks.tcl puts Metal1 to Metal5 on the cells' 0.48 by 0.42 um grid, flow/fastroute.tcl lowers the routing capacity by 0.3, and the fillers hold no decap cells.

The flow's own reports mix the two corners in one session. The bench therefore times the routed netlist (6_final.v) with its extracted parasitics (6_final.spef, the platform's OpenRCX rules) in OpenSTA, one corner a session (flow/sta.tcl), and prints the worse of the two. The setup figure includes recovery checks and the hold figure removal checks. It then runs the logic bench on the routed netlist with the kit's cell models, zero delay (`benches/logic/run.py --gates NETLIST`, which `make gates` does on build/flow).

ABC_CLOCK_PERIOD_IN_PS in flow/config.mk is 4000 to match. OpenSTA has no `-datapath_only`, and `set_clock_groups` would hide the Gray bound (doc/failures/flow-datapath-only.md).

Figures from `make flow` on the branch ci-divider from 5e32513 with the 4 ns div_clk (routed layout with extracted parasitics; the gate-level run on the routed netlist around the model). It took 338 s of wall time and 357 s of CPU on a busy machine. On the 8 ns clock the same tree gave setup 2.8475 ns (slow) and hold 0.0967 ns (fast).

| Figure | slow | fast | Printed |
|---|---|---|---|
| setup slack (ns) | 0.6764 | 1.0077 | setup_slack_ns = 0.6764 |
| hold slack (ns) | 0.2417 | 0.0947 | hold_slack_ns = 0.0947 |
| route violations after detailed routing | | | route_violations = 0 |
| core area (um2) | | | core_area_um2 = 50420.4 |
| gate-level failures, unknown outputs | | | gate_failures = 0, gate_unknown_outputs = 0 |

The worst setup path is a recovery check from the divider domain's reset synchroniser (u_div_reset, rising edge) to u_ref_to_div's first flop on the falling edge of div_clk, which has the 1.333 ns high phase. The worst div_clk register path (div_count into div_count[9]) has 1.74 ns of slack at the slow corner and the Gray crossings 3.52 ns. The design holds 172 flip-flops and 1,259 instances in all, fillers aside.

Icarus warns ("sorry: ifnone with an edge-sensitive path") on the specify blocks of the kit's cell models. The bench runs without delays, so the warnings do not bear on it. As a negative control, the output buffer of dz in a copy of the routed netlist was replaced by an inverter, and the gate-level bench read failures = 15031 (18 of 19 cases failed).
