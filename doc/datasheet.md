# ocotillo-sigma: second-order delta-sigma modulator with offset calibration

## 1. Description

ocotillo-sigma is the baseband ADC channel of a zero-IF receiver on IHP SG13G2: a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator clocked at 32 MHz, with a 250 kHz band (oversampling ratio 64) and a full scale of ±0.5 V differential. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C. The loop is the Boser-Wooley form with half-gain branches, so both integrators follow v[n+1] = v[n] + 0.5 (u[n] - y[n]), where y = ±0.5 V is the DAC level of the comparator's decision.

A 1-bit loop turns any error of its feedback level or of its first integrator into DC offset, which in a zero-IF receiver lands on the wanted signal. At power-up the calibration logic `sdm_cal` shorts the inputs, reads the offset through a 256-cycle sinc2 average of the bitstream, and sets a signed 6-bit trim by a successive-approximation search. The trim array switches 10 fF MIM units between ±62.5 mV into the first summing node, a step of about 0.625 mV over a range of about ±19.4 mV. The offset is reported before and after trim.

The block diagram is shown below.

```
 VINP/VINN ─►[input short]─►[Cs1 1 pF]─►(Σ)─►[INT1: ota1, Ci 2 pF]─►[Cs2 0.25 pF]─►(Σ)─►[INT2: ota2, Ci 0.5 pF]─►[comp]─► D, DB
                ▲                         ▲                                  ▲                                           │
              SHORT              trim_dac (TRIM[5:0])                 DAC ±0.25 V (dacdrv) ◄────────────────────────────┤
                ▲                         ▲                                                                              │
 sdm_cal: sinc2 reading, SAR search ──────┴──────────────────────────────────────────────────────────────── D ◄──────────┘
 CLK ─►[clkgen]─► phases 1 and 2 with early copies        IBIAS ─►[bias]─► OTA bias and cascode voltages
```

The analog core `sdm_core` is built from leaf cells drawn in xschem and SPICE levels above them. The first integrator with its trim array is drawn in KLayout and extracted. The calibration logic is synthesisable SystemVerilog, and the real-number model `sdm_model` of the core stands in for the transistors in the records too long for simulation.

| Block | Contents |
|---|---|
| int1 | ota1 (folded cascode, PMOS input pair), switched-capacitor CMFB, Cs 4 × 250 fF and Ci 8 × 250 fF per side, bootstrapped input sampling gates, DAC and top-plate switches, input-short switches, trim array; drawn |
| int2 | ota2, switched-capacitor CMFB, Cs 250 fF and Ci 2 × 250 fF per side |
| comp | NMOS-input StrongARM, outputs precharged high, with a NAND SR latch |
| clkgen, dacdrv, bias | Non-overlapping phases with early copies, DAC switch drives, mirrors of the 10 uA bias current |
| sdm_cal | Sequencer, sinc2 accumulator, SAR register and offset registers, falling-edge logic |
| sdm_model | Real-number model of sdm_core, parameters from the block testbenches of each corner |

## 2. Pins

The pins of the analog core are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | in | Signal around VCM, full scale ±0.5 V differential |
| VREFP, VREFN | in | DAC references, VCM ± 0.25 V |
| VCM | in | Signal and output common mode, VDD/2 |
| VCMI | in | Summing-node common mode, 0.30 V |
| VTRIMP, VTRIMN | in | Trim references, VCM ± 31.25 mV |
| IBIAS | in | 10 uA bias current |
| CLK | in | 32 MHz, 50 % duty, phase 1 while high |
| SHORT | in | High: input switches open, sampling inputs at VCM |
| T5..T0 | in | Trim code, sign (T5, high for a negative code) and magnitude |
| D, DB | out | Bitstream, valid from the falling edge of CLK to the next decision |

The pins of the calibration logic are listed below. TRIM drives T5..T0 and SHORT drives the core's SHORT.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Modulator clock; every register takes the falling edge |
| RST_N | in | Asynchronous reset, active low |
| D | in | Comparator decision |
| SHORT | out | High while the inputs are shorted |
| TRIM[5:0] | out | Sign (bit 5) and magnitude 0 to 31 |
| OFFSET_BEFORE[15:0] | out | Signed reading at code 0, sinc2 sum less 8192 (61.035 uV a count) |
| OFFSET_AFTER[15:0] | out | The same at the final code |
| DONE | out | High once calibration has ended, with TRIM and both offsets held |

## 3. Operating conditions

The design is judged at the conditions below.

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Process corners | typ_1p20V_27C (tt), slow_1p08V_85C and slow_1p08V_m40C (ss, wcs passives), fast_1p32V_m40C (ff, bcs passives) |
| Clock | 32 MHz, 50 % duty, edges of 300 ps in the testbenches |
| References | VREFP, VREFN, VCM, VCMI, VTRIMP and VTRIMN from the bench through 10 ohm |
| Bias current | 10 uA into IBIAS |
| Input tone of the SNDR row | -6 dBFS at 63.96 kHz (bin 131 of 65536) |

Mismatch is judged on five fixed-seed samples at every corner in the trim testbench.

## 4. Electrical characteristics

The figures come from the `.ci/run` of commit fa95b79 on a clean clone with an empty HOME, run on two cores (`taskset -c 0,1`) from 19:43 to 22:41 UTC on 2026-12-25, which ended in SIGNOFF PASS for both configurations. The table below lists every row of the specification and the project's own rows, with the figure at each corner and the netlist it comes from. "Model" means the real-number model with the block figures of that corner, "extraction" the first integrator from its layout with capacitance-only extraction and the blocks around it on their schematics, and "schematic" every block on its schematic. Where a row runs five mismatch samples, the range over the samples is given.

| Row | Figure | Limit | From | typ | slow 85 C | slow -40 C | fast -40 C |
|---|---|---|---|---|---|---|---|
| sndr_model | model_sndr.sndr_db | ≥ 68 dB | model | 69.70 | 68.71 | 70.30 | 69.64 |
| sndr_model_stretch | model_sndr.sndr_db | ≥ 74 dB (stretch) | model | 69.70 | 68.71 | 70.30 | 69.64 |
| ota1_dc_gain | int1_ac.dc_gain_db | ≥ 50 dB | extraction | 55.2 | 53.1 | 55.7 | 57.2 |
| int1_settling | int1_step.settle_ns | ≤ 12 ns | extraction | 7.30 | 9.52 | 6.40 | 5.82 |
| int1_settling_extracted | int1_step.settle_ns | ≤ 12 ns | extraction | 7.30 | 9.51 | 6.43 | 5.82 |
| ota1_pm | int1_ac.pm_deg | ≥ 55 deg | extraction | 68.3 | 68.7 | 65.2 | 67.6 |
| ota2_pm | int2_ac.pm_deg | ≥ 55 deg | schematic | 66.4 | 61.6 | 59.0 | 70.3 |
| offset_after_trim | trim.offset_after_mv | within ±2 mV, 5 samples | extraction, model-chosen code | -0.37 to 0.31 | -0.24 to 0.31 | -0.37 to 0.00 | -0.24 to 0.18 |
| power | tone_typ.power_mw | ≤ 3 mW | extraction | 1.70 |  |  |  |
| model_agreement | dc_transfer.agree_pct_fs | ≤ 0.5 % FS | model and extraction | 0.037 | 0.024 | 0.037 | 0.012 |
| function_typ | tone_typ.sndr_db | ≥ 60 dB | extraction | 67.2 |  |  |  |
| function_corners | dc_transfer.error_pct_fs | ≤ 1 % FS | extraction | 0.12 | 0.20 | 0.11 | 0.11 |
| ota1_cm_pm | int1_ac.cm_pm_deg | ≥ 55 deg | extraction | 113.5 | 116.1 | 128.1 | 114.7 |
| ota2_cm_pm | int2_ac.cm_pm_deg | ≥ 55 deg | schematic | 79.2 | 86.1 | 108.0 | 79.7 |
| startup | startup.settle_cycles | ≤ 64 cycles | extraction | 3 | 8 | 8 | 0 |
| cal_bench | cal_bench.failures | 0 cases | RTL and model | 0 |  |  |  |
| cal_reset | cal_reset.unknown_outputs | 0 outputs | RTL | 0 |  |  |  |
| cal_setup_slack | cal_flow.setup_slack_ns | ≥ 0 ns | routed, slow Liberty, 5 % derate | 0.420 |  |  |  |
| cal_hold_slack | cal_flow.hold_slack_ns | ≥ 0 ns | routed, fast Liberty, 5 % derate | 0.127 |  |  |  |
| cal_route_violations | cal_flow.route_violations | 0 | routed | 0 |  |  |  |
| residual_agreement | trim.residual_difference_mv | ≤ 1 mV, 5 samples | model and extraction | 0.000 to 0.122 | 0.000 to 0.122 | 0.061 to 0.061 | 0.000 to 0.122 |
| added_noise | int1_ac.noise_total_uv | ≤ 30 uV | extraction, .noise estimate | 19.2 | 20.1 | 16.0 | 17.5 |
| added_noise_slow_hot | int1_ac.noise_total_uv | ≤ 25 uV | extraction, .noise estimate |  | 20.1 |  |  |
| ota1_noise_slow_hot | int1_ac.noise_ota1_uv | ≤ 18 uV | extraction, .noise estimate |  | 11.5 |  |  |
| trim_step | trim_step.trim_step_mv | 0.55 to 0.70 mV | extraction | 0.633 | 0.629 | 0.604 | 0.638 |
| trim_range | trim_step.trim_range_mv | ≥ 18 mV | extraction | 19.6 | 19.5 | 18.7 | 19.8 |
| trim_code0_repeat | trim_step.code0_spread_mv | ≤ 0.1 mV | extraction | 0.008 | 0.003 | 0.004 | 0.009 |
| comp_decision | comp.decision_ns | ≤ 10 ns | schematic | 0.88 | 1.91 | 4.85 | 0.50 |
| comp_wrong | comp.wrong_decisions | 0 | schematic | 0 | 0 | 0 | 0 |
| comp_both_high | comp.both_high | 0 | schematic | 0 | 0 | 0 | 0 |
| input_switch_rc | switch_ron.rc_sample_ns | ≤ 0.15 ns | schematic | 0.046 | 0.073 | 0.070 | 0.033 |
| boot_oxide_stress | boot_stress.max_oxide_v | ≤ 1.40 V | schematic | 1.287 | 1.246 | 1.311 | 1.383 |

The sign-off command labels every figure of this configuration "on the schematic", because its kind (models) has no drawn top. The rows marked "extraction" simulated the extracted int1 all the same: the run folders of that run hold its subcircuit from `make merged`, Magic's extraction with its parallel fingers merged (112 transistors, every capacitor kept), which reads the same `int1_ac` figures and an `int1_step` settling within 1 ps of Magic's netlist at typ_1p20V_27C. The whole-circuit testbenches (`tone_typ`, `dc_transfer`, `trim`, `startup`) and the in-situ offset transient of `model_sndr` simulate the same merged extraction, at about 1.34 times the CPU of int1's schematic.

Every row of the specification is met at every corner in these runs, except the stretch row sndr_model_stretch (74 dB), which gates nothing. `function_typ` is a 1024-cycle transistor record at typical, whose SNDR shows that the modulator converts (an ideal loop fed the same input over the same record read 73.9 dB); the specification's SNDR belongs to the model.

The settling rows time twelve steps of the first integrator's output v1 in `int1_step`. After 16 cycles that hold v1 at the centre, it steps out to +0.5 V differential and back three times, then to -0.5 V and back three times. Each step is timed from the rise of phase 2 to the last time that v1 lies outside ±0.1 % of the step around its value 1 ns before phase 2 ends, with phase 1 at 15.625 ns and phase 2 stretched to 50 ns so that the final value is settled. The figure is the worst of the twelve, and the model takes it as the first integrator's settling time.

### 4.1 Noise

ngspice has no periodic noise analysis, so the noise figures are estimates from `.noise` of the first integrator frozen in phase 2. The 1/f part is referred like an offset, by (Cs + Ctop)/Cs, and the white part is folded into the band from the closed-loop noise bandwidth. Both are integrated from 977 Hz (bin 2 of 65536 under a Hann window) to 250 kHz, beside the kT/C noise of Cs. The parts at each corner are listed below, in uV rms referred to the input.

| Part | typ | slow 85 C | slow -40 C | fast -40 C |
|---|---|---|---|---|
| kT/C of Cs | 15.8 | 16.5 | 13.3 | 14.7 |
| OTA1, 1/f | 5.3 | 6.0 | 4.7 | 4.4 |
| OTA1, white, folded | 9.5 | 9.8 | 7.6 | 8.6 |
| OTA1 in all (row ota1_noise_slow_hot at slow 85 C) | 10.9 | 11.5 | 8.9 | 9.6 |
| Input pair | 8.0 | 8.2 | 6.3 | 7.2 |
| Folding sinks | 4.8 | 5.1 | 4.2 | 4.2 |
| PMOS sources | 5.0 | 5.6 | 4.3 | 4.2 |
| Cascodes | 2.6 | 2.7 | 2.0 | 2.3 |
| Bias | 0.03 | 0.04 | 0.04 | 0.02 |
| Total added (row added_noise) | 19.2 | 20.1 | 16.0 | 17.5 |
| Referral (Cs + Ctop)/Cs | 1.096 | 1.087 | 1.087 | 1.107 |

With ideal parameters the model reads 70.0 dB over the same four records (a run of the model alone, outside CI, on an earlier tree with the same model), so the model's SNDR at the corners lies between 1.3 dB below and 0.3 dB above the ideal loop's. The lowest, at slow_1p08V_85C, follows OTA1's gain near full scale (23.2 dB at ±0.34 V per side), as the trials in section 11 of the design notes showed.

### 4.2 Offset and trim

The trim testbench runs five mismatch samples at every corner. A 41-cycle transient at code 0 with the inputs shorted gives the first integrator's whole input-referred offset by charge balance over its last 16 cycles (v1 read near the end of phase 1, where the integrator holds its charge, with the integrator's gain fitted over the same cycles) and the offsets of OTA1, OTA2 and the comparator. The model of that sample, with these offsets and the capacitances, gains and noise of `int1_ac` and `int2_ac`, runs `sdm_cal` in Icarus and chooses the code. The transistors then run at that code for a 256-cycle sinc2 reading. The samples are listed below.

| Corner | Sample | Whole offset, in situ (mV) | Code | Model before (mV) | Model after (mV) | Transistors after (mV) | Difference (mV) | Retries |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 1 | -0.330 | +1 | -0.305 | +0.305 | +0.305 | 0.000 | 1 |
| typ_1p20V_27C | 2 | -0.293 | +0 | -0.305 | -0.366 | -0.366 | 0.000 | 2 |
| typ_1p20V_27C | 3 | -1.046 | +2 | -0.977 | +0.061 | +0.183 | 0.122 | 0 |
| typ_1p20V_27C | 4 | -0.748 | +1 | -0.793 | -0.183 | -0.122 | 0.061 | 2 |
| typ_1p20V_27C | 5 | +0.121 | +0 | +0.122 | +0.061 | +0.183 | 0.122 | 1 |
| slow_1p08V_85C | 1 | -0.376 | +1 | -0.427 | +0.183 | +0.183 | 0.000 | 3 |
| slow_1p08V_85C | 2 | -0.166 | +0 | -0.061 | -0.244 | -0.122 | 0.122 | 3 |
| slow_1p08V_85C | 3 | -0.907 | +2 | -0.977 | +0.305 | +0.305 | 0.000 | 0 |
| slow_1p08V_85C | 4 | -0.719 | +1 | -0.732 | -0.183 | -0.244 | 0.061 | 2 |
| slow_1p08V_85C | 5 | +0.113 | +0 | +0.122 | +0.122 | +0.061 | 0.061 | 4 |
| slow_1p08V_m40C | 1 | -0.133 | +0 | -0.061 | -0.183 | -0.122 | 0.061 | 2 |
| slow_1p08V_m40C | 2 | -0.205 | +0 | -0.183 | -0.183 | -0.122 | 0.061 | 0 |
| slow_1p08V_m40C | 3 | -0.821 | +1 | -0.854 | -0.305 | -0.366 | 0.061 | 0 |
| slow_1p08V_m40C | 4 | -0.641 | +1 | -0.610 | -0.061 | +0.000 | 0.061 | 1 |
| slow_1p08V_m40C | 5 | +0.390 | -1 | +0.427 | -0.183 | -0.244 | 0.061 | 1 |
| fast_1p32V_m40C | 1 | -0.102 | +0 | -0.061 | -0.122 | +0.000 | 0.122 | 1 |
| fast_1p32V_m40C | 2 | -0.375 | +1 | -0.305 | +0.244 | +0.183 | 0.061 | 0 |
| fast_1p32V_m40C | 3 | -1.077 | +2 | -1.038 | +0.122 | +0.000 | 0.122 | 0 |
| fast_1p32V_m40C | 4 | -0.848 | +1 | -0.854 | -0.244 | -0.244 | 0.000 | 1 |
| fast_1p32V_m40C | 5 | +0.159 | +0 | +0.122 | +0.183 | +0.122 | 0.061 | 0 |

The whole offsets in situ lie between -1.08 and +0.39 mV, so the chosen codes lie between -1 and +2, and the transistors' residual after trim lies within 0.12 mV of the model's prediction in every sample. The integrator gain fitted by the in-situ charge balance reads 0.495 to 0.498 over the twenty samples, against Cs/Ci = 0.5 on the schematic. The trim array's step and range on transistors are shown by `trim_step` (rows trim_step and trim_range above), and the calibration of offsets over the whole range by `cal_bench` around the model.

## 5. Calibration

`sdm_cal` runs on the falling edge of CLK, where D is valid. At reset it asserts SHORT and clears TRIM, waits 64 cycles, and reads the offset at code 0 through the sinc2 average (two cascaded 128-cycle moving sums, a triangle over 255 cycles whose weights sum to 16384, read on the 256th cycle). A positive reading selects a negative code, because a positive code adds 0.625 mV a step to the input-referred offset. The five magnitude bits are then tried from the MSB down, each after 32 cycles of settling and a new reading, and a bit is kept when the code overshoots by at most 5 counts (half of the 10.24-count step), so the search ends at the nearest code. A last reading at the final code gives OFFSET_AFTER. SHORT then falls and DONE rises, 2048 cycles (64 us) after reset. An offset beyond the range ends at the full code of its sign.

The sequence is listed below, in falling edges after reset is released.

| Phase | Cycles | Code |
|---|---|---|
| Start | 64 | 0 |
| Reading at code 0 (OFFSET_BEFORE) | 256 | 0 |
| Five trials, each a settle and a reading | 5 × (32 + 256) | trial |
| Settle and reading at the final code (OFFSET_AFTER) | 32 + 256 | final |
| Total until DONE | 2048 | |

The registers are listed below. A reading of N counts is an input-referred offset of N × 61.035 uV.

| Register | Width | Reset | Content |
|---|---|---|---|
| TRIM | 6 | 0 | Sign (bit 5) and magnitude of the final code; bit 5 is clear for a zero magnitude |
| OFFSET_BEFORE | 16, signed | 0 | Sinc2 sum at code 0 less 8192 |
| OFFSET_AFTER | 16, signed | 0 | Sinc2 sum at the final code less 8192 |
| DONE | 1 | 0 | Calibration ended |

`cal_bench` runs `sdm_cal` around the model over 21 offsets: on code centres and between them, on rounding boundaries, at both ends of the range and beyond it, of both signs and at zero. `cal_reset` starts the logic with CLK, RST_N and D unknown and counts every output bit still unknown after reset. Their checks are described in `doc/sdm_cal.md`.

## 6. Timing

The clock generator makes two non-overlapping phases from CLK (phase 1 while CLK is high), each with an early copy for bottom-plate sampling, about 0.6 ns apart, so phase 2 lasts about 14.4 ns. The comparator decides on the rising edge of CLK on v2, which is held through phase 1, and D is valid from the falling edge of CLK to the next decision. The DAC drives are phase 2 AND D and phase 2 AND DB.

The calibration logic is timed through the kit's stock OpenROAD flow on ihp-sg13g2 (`benches/cal_flow.py`, setup in `flow/cal/`), with the final routed database timed at the slow and fast Liberty corners and a 5 % derate. Its interface is constrained as listed below.

| Port | Max delay | Min delay | Basis |
|---|---|---|---|
| D (input) | 12 ns after the rising edge | 0 ns | 10 ns comparator decision limit plus 2 ns for its latch and wiring |
| RST_N (input) | 6.25 ns | 0 ns | Released by the chip's reset synchroniser on the rising edge |
| SHORT, TRIM (output) | 2 ns before the rising edge | 0 ns | Switch drivers settled before the next sampling phase |
| OFFSET_BEFORE, OFFSET_AFTER, DONE (output) | 6.25 ns | 0 ns | Read on the rising edge by the chip's logic |

The results of `cal_flow` in the same run are listed below. The flow does not depend on the analog corner.

| Row | Figure | Limit | Result |
|---|---|---|---|
| cal_setup_slack | setup slack, slow Liberty corner, 5 % derate | ≥ 0 ns | 0.420 ns |
| cal_hold_slack | hold slack, fast Liberty corner, 5 % derate | ≥ 0 ns | 0.127 ns |
| cal_route_violations | routing DRC and antenna violations | 0 | 0 |

In the flow's own report the worst setup path runs from D through the sinc2 adder to the magnitude register, so the 12 ns allowed for D after the rising edge sets the margin.

## 7. Layout of the first integrator

The first integrator with its trim array is drawn by `layout/int1.py` in KLayout. The input pair is split into ABBA halves with a dummy at each end, Cs and Ci are 250 fF MIM units in one common-centroid array ringed by dummies, and the trim units lie in one array with dummy rows. It is signed off in its own configuration (`signoff/int1.toml`), which checks DRC and LVS and simulates the extraction in `int1_step`. In the run named in section 4 its DRC and LVS pass, its area is 1.051e5 um2, and `int1_settling_extracted` reads the figures of `int1_settling` above. Its planted fault, a trim unit of bit 3 moved to bit 4, is caught by LVS. A picture is in `doc/int1_layout.png`.

## 8. Model

`rtl/sdm_model.sv` is the loop in real numbers, in differential volts. Each integrator conserves the charge on its summing node from one end of phase 2 to the next,

    Ci v[n+1] = Ci v[n] + Cs (u[n] - y[n]) + Cn e[n+1] - (Ci + Cp) e[n] + Qtrim + Qnoise,

where Cn = Cs + Ctrim + Ctop + Ci + Cp is the capacitance on the node in phase 2 and e = Vos + vn - f(v) is the OTA's input, with f(v) the integral of 1/A over the output level. The equation is solved by Newton's method every cycle, with A taken from the gain table of `int1_ac` or `int2_ac` (37 levels from -0.36 to +0.36 V per side). Incomplete settling scales each cycle's step by 1 - 1000^(-T2/ts), where ts is the 0.1 % settling time of `int1_step` or `int2_step` and T2 = 14.4 ns. OTA1's offset therefore reaches the input through the capacitance switched at each code, Vos × (Cs + Ctrim(code) + Ctop)/Cs, and the rest of the whole offset (switch charge injection) enters as a fixed charge on Cs. The comparator decides on v2 against its offset.

The noise is drawn from a seeded generator. kT/C enters as a charge of variance 4kT(Cs + Ctrim) a cycle on the first integrator and 4kTCs on the second. OTA1's white noise enters as one sample a cycle at its input, with the variance that `int1_ac` folds from the phase-2 closed-loop bandwidth, and its 1/f noise as a sum of twelve first-order sections, two a decade from 31.6 Hz, which gives K/f within 1 % over the band. OTA2's noise is left out, since the first integrator's gain shapes it. The model's noise is an estimate from `.noise`.

`model_sndr` runs `int1_ac`, `int1_step`, `int2_ac` and `int2_step` at the corner, measures the trim unit and the second integrator's Cs by an AC current, takes the offsets from a 41-cycle in-situ transient, writes the parameters, and runs the model over the -6 dBFS tone at 63.96 kHz for 4096 cycles of warm-up and four records of 65536 cycles. The SNDR comes from the average of the four Hann spectra, with the tone's three bins as signal and bins 2 to 512 as noise and distortion. The main parameters of each corner in the run named in section 4 are listed below. Every `model_sndr` run folder holds the whole parameter file, and its log prints every parameter and the block figures behind it.

| Parameter | typ | slow 85 C | slow -40 C | fast -40 C |
|---|---|---|---|---|
| Cs of int1 (pF) | 1.036 | 1.136 | 1.135 | 0.937 |
| Ci of int1 (pF) | 2.059 | 2.261 | 2.255 | 1.856 |
| Ctop, switched with Cs (fF) | 99 | 99 | 99 | 100 |
| Cp, summing node (fF) | 255 | 252 | 257 | 258 |
| Trim unit (fF) | 10.01 | 10.97 | 10.96 | 9.04 |
| OTA1 gain at the output common mode (dB) | 55.2 | 53.1 | 55.7 | 57.2 |
| OTA1 gain at ±0.34 V per side (dB) | 35.1 | 23.2 | 33.1 | 52.2 |
| OTA2 gain at the output common mode (dB) | 53.2 | 51.2 | 54.0 | 55.5 |
| OTA2 gain at ±0.34 V per side (dB) | 38.5 | 24.8 | 37.5 | 52.7 |
| int1 settling to 0.1 % (ns) | 7.30 | 9.52 | 6.40 | 5.82 |
| int2 settling to 0.1 % (ns) | 8.85 | 10.39 | 11.01 | 7.07 |
| Whole offset of int1 at code 0 (mV) | -0.186 | -0.107 | -0.129 | -0.222 |
| OTA1 offset (mV) | -0.001 | -0.007 | 0.000 | 0.000 |
| Comparator offset on v2 (mV) | -0.6 | -3.1 | 45.6 | 7.3 |
| Resolution of that estimate, ± (mV) | 20.1 | 10.4 | 55.8 | 12.9 |
| OTA1 white noise a cycle at its input (uV rms) | 69.5 | 72.1 | 55.7 | 61.9 |
| OTA1 1/f coefficient K (V², S = K/f) | 4.21e-12 | 5.57e-12 | 3.39e-12 | 2.91e-12 |
| SNDR, four spectra averaged (dB) | 69.70 | 68.71 | 70.30 | 69.64 |
| SNDR of the single records (dB) | 69.24 to 70.22 | 68.40 to 69.16 | 70.13 to 70.45 | 68.83 to 70.04 |

The model's own tests (`tests/test_model.py`) give known answers: with ideal parameters the ideal loop's SNDR within 0.3 dB on the same record, white, 1/f and kT/C noise of set size within 1 to 1.5 dB of the expected SNDR, a lower SNDR at 20 dB of OTA1 gain, a broken loop with the DAC sign swapped, the offset referral of a 6 mV OTA1 offset across the trim range (1.86 mV between code 0 and either end), and a failure on a missing or garbled parameter file.

## 9. Plots

The plots below are made by `make plots` (`plots/plots.py`) from the run folders of the run named in section 4.

| File | Content |
|---|---|
| `doc/model_spectrum.png` | Model output spectrum at the worst corner, four spectra averaged |
| `doc/dc_transfer.png` | DC transfer error of the model and the transistors at the four corners |
| `doc/trim_offsets.png` | Residual offsets of every trim sample and corner, model and transistors |
| `doc/ota1_loop.png` | OTA1's loop gain and phase in both phases at every corner |
| `doc/int1_layout.png` | Layout of the first integrator (`make picture`) |

## 10. What was run and what was not

The run named in section 4 built everything from source, ran the unit tests (466 passed) and then `signoff run` on `signoff/int1.toml`, SIGNOFF PASS (DRC, LVS, the settling row on Magic's extraction in 687 s of its spec stage, and the layout fault), and on `signoff/sdm.toml`, SIGNOFF PASS (spec stage 8,580 s, planted faults 1,165 s). It took 178 minutes on two cores and 19,652 s of simulation CPU; the run of commit 4977c89 took 81 minutes on 8 cores and 17,557 s. The planted faults of the run named in section 4 were the OTA1 cascode short (caught by ota1_dc_gain: 41.6, 40.0, 32.4 and 41.8 dB at the four corners in the order of the table, against 50 dB), the calibration threshold of a whole LSB (caught by cal_bench), the VBN replica source drawn at a tenth of its width (caught by sndr_model: 59.06 dB at slow_1p08V_85C) and the trim unit moved to another bit in the layout (caught by LVS).

The items below were not run or stay open, and each open one stands in `signoff/pending`:

| Item | State |
|---|---|
| Stalled transients | In the run named in section 4, 13 of the 20 `trim` samples met 24 stalls, `tone_typ` 4 and the four `dc_transfer` runs 9 (37 in all), all continued from the nodes kept before the stall, and no deck started from a power-up; `startup` repeats a stalled transient from zero |
| CPU of a CI run | `make speed` reads 0.52 of the first cut's CPU a cycle on int1's extraction (0.39 on its schematic) against 0.3, and a CI run does not fit two cores of a slower machine in 120 minutes |
| Periodic noise | ngspice has no periodic noise analysis, so every noise figure is a `.noise` estimate |
| Stretch row | The model reads 69.42 to 69.63 dB against the 74 dB stretch row, which gates nothing |
| Crossings | `doc/crossings.md` holds the block testbenches at the corner crossings, run on the tree of commit 430be02; the model was not run at the crossings |
