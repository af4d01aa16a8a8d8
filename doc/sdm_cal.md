# sdm_cal: start-up offset calibration

## 1. Design

`rtl/sdm_cal.sv` measures the modulator's offset with its inputs shorted and sets the signed 6-bit trim by a successive-approximation search. Every register is clocked on the falling edge of CLK, where D is valid, and is cleared by the asynchronous active-low reset.

The sinc2 reading is two cascaded 128-cycle moving sums of D, read on the 256th cycle of a window. Sample k of the window (k = 0 to 255) carries the weight min(k, 256 - k), so the logic adds that weight to one accumulator whenever D is high and needs no 128-deep delay line. All ones read 16384, and the reading less 8192 is the signed offset (one count is 61.035 uV input-referred). The sum equals `sinc2_sum` of `sdm/sinc2.py` on the same 256 bits, which `tests/test_cal.py` checks in Icarus.

## 2. Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| CLK | in | 32 MHz modulator clock, registers on its falling edge |
| RST_N | in | Asynchronous reset, active low |
| D | in | Comparator decision, 1 for a positive loop input |
| SHORT | out | High while the input-short switches are closed |
| TRIM[5:0] | out | Sign (bit 5 set for a negative code) and magnitude 0 to 31 |
| OFFSET_BEFORE[15:0] | out | Two's complement reading at code 0, sinc2 sum less 8192 |
| OFFSET_AFTER[15:0] | out | The same at the final code |
| DONE | out | High once calibration has ended, with TRIM and both offsets held |

## 3. Sequence

Reset asserts SHORT and clears TRIM. After 64 cycles the offset is read at code 0 and reported as OFFSET_BEFORE. A positive reading selects a negative code, because a positive code adds +0.625 mV a step to the input-referred offset. The five magnitude bits are then tried from the MSB down, with 32 cycles of settling after each code change before a new reading. A trial bit is kept when the code overshoots the offset by at most 5 counts (half of the 10.24-count LSB), so the search ends at the nearest code. A last reading at the final code gives OFFSET_AFTER, after which SHORT falls and DONE rises on the same edge. An offset beyond the range ends at the full code of its sign, and a zero magnitude is always given with bit 5 clear.

The phases of the sequence are listed below, counted in falling edges after reset is released.

| Phase | Cycles | Code |
|---|---|---|
| Start | 64 | 0 |
| Reading at code 0 | 256 | 0 |
| Five trials, each a settle and a reading | 5 × (32 + 256) | trial |
| Settle and reading at the final code | 32 + 256 | final |
| Total until DONE | 2048 | |

## 4. Verification

`cal_bench` runs sdm_cal around the real-number model `rtl/sdm_model.sv` in Icarus, one case per offset, with the model's noise on and a fixed seed per case. `benches/cal_bench.py` writes each case's parameter file from `tests/cases/model_typical.txt` with `whole1_offset_v` set to the offset of the case and `ota1_offset_v` set to 0, so the trim step is Ctrim × Vtrim / Cs (0.6214 mV in that file). The cases lie on code centres, between them, on rounding boundaries, at both ends of the range and beyond it, of both signs and at zero.

Each case must meet the checks below. The reading error allowed is 0.15 mV, because the ideal loop read a constant input within 0.147 mV in 8000 readings after a 32-cycle settle from random states.

| Check | Condition |
|---|---|
| Code | Nearest code to cancel the offset, clamped to ±31; within the reading error of a rounding boundary either neighbour |
| OFFSET_BEFORE | Equal to the sinc2 sum of the window less 8192, and within the reading error of the offset set |
| OFFSET_AFTER | Within half a step plus the reading error in range; beyond it, within the reading error of the residual at the full code |
| SHORT and DONE | SHORT is the inverse of DONE on every edge, DONE rises within 64 + 8 × (32 + 256) + 16 cycles |
| Hold | TRIM, both offsets and DONE unchanged for 300 cycles after DONE |

A failing case is printed as a miss and stays in the list. `cal_reset` starts sdm_cal with CLK, RST_N and D unknown, asserts reset, and counts every output bit that is x or z at any edge after reset has been asserted, through a second reset in the middle of a reading and on to DONE.

The planted fault `tests/faults/cal_whole_lsb_threshold.patch` sets the keep threshold to a whole LSB (10 counts). It makes the search round up, and cal_bench reports 7 misses with it.

## 5. Results

The figures below come from `signoff sim signoff/sdm.toml cal_bench --corner typ_1p20V_27C` and the same command for cal_reset, on this tree. Neither bench depends on the corner.

| Row | Figure | Limit | Result |
|---|---|---|---|
| cal_bench | cal_bench.failures | 0 cases | 0 of 21 |
| cal_reset | cal_reset.unknown_outputs | 0 outputs | 0 |

Every case raised DONE at cycle 2048. Generic Yosys synthesis (`synth -top sdm_cal` after `read_slang`) gives 68 falling-edge flip-flops and no latch.

## 6. Stock flow

`benches/cal_flow.py` takes `rtl/sdm_cal.sv` through the kit's stock OpenROAD flow on the ihp-sg13g2 platform, from synthesis to the merged GDS, with the setup in `flow/cal/`. The flow runs on 2 threads in a copy under the bench's run folder, and repairs the slow and fast Liberty corners (1.08 V, 125 C and 1.32 V, -40 C) together. The clock tree keeps Liberty's fanout limit of 8 with clusters of 8 sinks and a buffer every 50 um.

After routing, `flow/cal/slack.tcl` times the final database with its extracted parasitics, one Liberty corner to a session, with cell and wire delays derated by 5 % (early × 0.95, late × 1.05). Setup slack is judged at the slow corner and hold slack at the fast corner. Routing violations are the detailed router's DRC count plus the nets that `check_antennas` flags. The bench exits non-zero on a failed step, a time-out, a missing report, an unparsed line, an unconstrained endpoint, or any slew, load or fanout beyond Liberty's limits.

The interface is timed against CLK as listed below. The comparator changes D just after the rising edge, and the analog core takes SHORT and TRIM on the next rising edge.

| Port | Max delay | Min delay | Basis |
|---|---|---|---|
| D (input) | 12 ns | 0 ns | 10 ns comparator decision limit plus 2 ns for its latch and wire |
| RST_N (input) | 6.25 ns | 0 ns | Released by the chip's reset synchroniser on the rising edge |
| SHORT, TRIM (output) | 2 ns | 0 ns | Switch drivers settled before the rising edge |
| OFFSET_BEFORE, OFFSET_AFTER, DONE (output) | 6.25 ns | 0 ns | Read on the rising edge by the chip's logic |

Clock uncertainty is 0.25 ns for setup and 0.05 ns for hold, every input is driven by sg13g2_buf_1, and every output carries 20 fF.

The results below come from `signoff sim signoff/sdm.toml cal_flow --corner typ_1p20V_27C` on a fresh clone of commit db14b10 with an empty HOME. The flow itself does not depend on the corner.

| Row | Figure | Limit | Result |
|---|---|---|---|
| cal_setup_slack | cal_flow.setup_slack_ns | at least 0 ns | 0.420 ns |
| cal_hold_slack | cal_flow.hold_slack_ns | at least 0 ns | 0.127 ns |
| cal_route_violations | cal_flow.route_violations | 0 violations | 0 |

The worst setup path runs from D through the sinc2 adder and the keep decision to `magnitude[2]`, and the worst hold path ends at the SHORT register. Without the derate the flow's own report gives 0.590 ns of setup and 0.131 ns of hold slack. The block holds 695 cells on 9578 um² of a 34644 um² die, and the flow took 181.5 s of CPU in that run (165 s user and 20 s system for the whole `signoff sim`).
