# ocotillo-sigma: second-order delta-sigma modulator on IHP SG13G2

ocotillo-sigma is the baseband ADC channel of a zero-IF receiver: a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2. It is clocked at 32 MHz with a 250 kHz band (oversampling ratio 64) and runs from a 1.08 to 1.32 V supply over -40 to 85 C. Full scale is ±0.5 V differential, set by the bench references. The loop is the Boser-Wooley form with half-gain branches, and a 6-bit trim array on the first summing node takes out the loop's offset under a start-up calibration.

Only what `signoff` reports as SIGNOFF PASS is signed off. Both sign-off configurations reached SIGNOFF PASS in the CI run of commit fa95b79, planted faults included (section 2). Two items of the project's own stay open and are listed in `signoff/pending`, which CI prints: transients that stall and are continued, and the CPU of a CI run on a slower machine.

## 1. Block diagram

The signal path and the blocks that build it are shown below.

```
 VINP/VINN ─►[input short]─►[Cs1 1 pF]─►(Σ)─►[INT1: ota1, Ci 2 pF, cmfb_sc]─►[Cs2 0.25 pF]─►(Σ)─►[INT2: ota2, Ci 0.5 pF, cmfb_sc2]─►[comp]─► D, DB
                                         ▲                                      ▲                                                │
                              trim_dac (T5..T0)                        DAC ±VREF (dacdrv)  ◄──────────────────────────────────────┘
 CLK ─►[clkgen]─► P1, P2 and early phases          IBIAS ─►[bias]─► VBP, VBPC, VBNC, VBN
```

The leaf cells are xschem schematics in `cells/`, the levels above them are hand-written SPICE in `spice/`, and the first integrator is drawn by `layout/int1.py`.

| Block | File | Contents |
|---|---|---|
| sdm_core | `spice/sdm_core.spice` | Analog top: bias, clock generator, both integrators, comparator, DAC drive |
| int1 | `spice/int1.spice`, `layout/int1.py` | First integrator: ota1, cmfb_sc, Cs 4 × 250 fF and Ci 8 × 250 fF per side, sampling, DAC and top-plate switches, input short, trim array; drawn and extracted |
| int2 | `spice/int2.spice` | Second integrator: ota2, cmfb_sc2, Cs 250 fF and Ci 2 × 250 fF per side |
| ota1, ota2 | `cells/ota1.sch`, `cells/ota2.sch` | Folded cascode, PMOS input pair, NMOS folding sinks driven by the CMFB; ota1 has a 960/0.6 um input pair and top sources at 0.38 of its tail, and draws about 1.3 mW |
| cmfb_sc, cmfb_sc2 | `cells/cmfb_sc.sch`, `cells/cmfb_sc2.sch` | Switched-capacitor CMFB, sense caps of 200 fF and 50 fF |
| bias | `cells/bias.sch` | Mirrors of the 10 uA bench current, VBN from a replica of one output branch |
| comp | `cells/comp.sch` | NMOS-input StrongARM, outputs precharged high, buffered into a NAND SR latch |
| clkgen | `cells/clkgen.sch` | One NOR and four inverters a phase: early phase, complement and late phase |
| dacdrv | `cells/dacdrv.sch` | DAC switch drives P2 AND D and P2 AND DB |
| trim_dac | `cells/trim_dac.sch` | Sign and 5-bit magnitude of 10 fF cap_cmim units; the code switches are static, and only the shared top-plate and bottom-plate switches of each side are clocked |
| switches | `cells/sw_*.sch`, `cells/inv.sch` | NMOS, PMOS and transmission-gate switches, static inverter; the wide gate sw_tgw has its PMOS well on its input side, and sw_boot is the first integrator's bootstrapped input sampling gate |

The ports of `sdm_core` are listed below, in their netlist order.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | in | Signal around VCM |
| VREFP, VREFN | in | DAC references, VCM ± 0.25 V |
| VCM | in | Signal and output common mode, VDD/2 |
| VCMI | in | Summing-node common mode, 0.30 V |
| VTRIMP, VTRIMN | in | Trim references, VCM ± 31.25 mV |
| IBIAS | in | 10 uA bench current into the bias cell |
| CLK | in | 32 MHz, 50 % duty; phase 1 while high |
| SHORT | in | High: input switches open, sampling inputs at VCM |
| T5..T0 | in | Trim sign (T5) and magnitude |
| D, DB | out | Bitstream, valid from the falling edge of CLK to the next comparator decision |

## 2. Results

The figures below come from the `.ci/run` of commit fa95b79 on a clean clone with an empty HOME, run on two cores (`taskset -c 0,1`) from 19:43 to 22:41 UTC on 2026-12-25, which ended in SIGNOFF PASS for both configurations. Every figure in the table meets its row except the stretch row, which gates nothing. The table lists each row's figure at the four corners of the specification (typ_1p20V_27C, slow_1p08V_85C, slow_1p08V_m40C, fast_1p32V_m40C) and says where it comes from; rows with five mismatch samples give the range over them. The datasheet, `doc/datasheet.md`, describes the design and its results in full.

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
| residual_agreement (own) | trim.residual_difference_mv | ≤ 1 mV, 5 samples | model and extraction | 0.000 to 0.122 | 0.000 to 0.122 | 0.061 to 0.061 | 0.000 to 0.122 |
| added_noise (own) | int1_ac.noise_total_uv | ≤ 30 uV | extraction, .noise estimate | 19.2 | 20.1 | 16.0 | 17.5 |
| added_noise_slow_hot (own) | int1_ac.noise_total_uv | ≤ 25 uV | extraction, .noise estimate |  | 20.1 |  |  |
| ota1_noise_slow_hot (own) | int1_ac.noise_ota1_uv | ≤ 18 uV | extraction, .noise estimate |  | 11.5 |  |  |
| trim_step (own) | trim_step.trim_step_mv | 0.55 to 0.70 mV | extraction | 0.633 | 0.629 | 0.604 | 0.638 |
| trim_range (own) | trim_step.trim_range_mv | ≥ 18 mV | extraction | 19.6 | 19.5 | 18.7 | 19.8 |
| trim_code0_repeat (own) | trim_step.code0_spread_mv | ≤ 0.1 mV | extraction | 0.008 | 0.003 | 0.004 | 0.009 |
| comp_decision (own) | comp.decision_ns | ≤ 10 ns | schematic | 0.88 | 1.91 | 4.85 | 0.50 |
| comp_wrong (own) | comp.wrong_decisions | 0 | schematic | 0 | 0 | 0 | 0 |
| comp_both_high (own) | comp.both_high | 0 | schematic | 0 | 0 | 0 | 0 |
| input_switch_rc (own) | switch_ron.rc_sample_ns | ≤ 0.15 ns | schematic | 0.046 | 0.073 | 0.070 | 0.033 |
| boot_oxide_stress (own) | boot_stress.max_oxide_v | ≤ 1.40 V | schematic | 1.287 | 1.246 | 1.311 | 1.383 |

"Model" means the real-number model `rtl/sdm_model.sv` with the block figures of that corner, "extraction" the first integrator from `layout/int1.py` with capacitance-only extraction and the blocks around it on their schematics, and "schematic" every block on its schematic. The block benches take that extraction with its parallel fingers merged (`make merged`, 112 transistors against Magic's 686, every capacitor kept), which reads the same `int1_ac` figures as Magic's netlist, `int1_step` within 1 ps and `trim_step` within 0.03 mV, at about a third of the CPU. The whole-circuit benches (`tone_typ`, `dc_transfer`, `trim`, `startup`) and the in-situ transient of `model_sndr` take the same merged extraction, at about 1.34 times the schematic's CPU (section 4). Where the whole circuit's operating point is not found, a core deck starts from a power-up instead (section 4).

`model_sndr` runs `int1_ac`, `int1_step`, `int2_ac` and `int2_step` at the corner, measures the trim unit and the second integrator's Cs, takes the offsets from a 41-cycle in-situ transient, and runs the model over the -6 dBFS tone for four records of 65536 cycles, whose Hann spectra are averaged. `dc_transfer` runs the model beside the transistors at -0.25, 0 and +0.25 V with the same block figures and the offsets of the first 16 cycles of its own 0 V run. `trim` takes the offsets of each mismatch sample in situ, lets the model with `sdm_cal` choose the code in Icarus, and reads the transistors at that code; the model's prediction of that residual is held to the transistors' by the own row residual_agreement. The noise in the model and in the noise rows is a `.noise` estimate: ngspice has no periodic noise analysis, so the first integrator is frozen in phase 2, its 1/f part is referred like an offset and its white part is folded from the closed-loop bandwidth.

`tone_typ` prints beside its SNDR the SNDR of the ideal loop fed the same input samples over the same 1024-cycle record (`ideal_sndr_db`, 73.9 dB in the run above). A record this short spreads the ideal loop's SNDR over 62 to 79 dB with the start state and tone phase, so `function_typ` shows that the modulator converts, not how well; the specification's SNDR belongs to the model.

The calibration logic `rtl/sdm_cal.sv` is described in `doc/sdm_cal.md`. Its flow script `benches/cal_flow.py` takes it through the kit's stock OpenROAD flow on ihp-sg13g2 and times the routed block at the slow and fast Liberty corners with a 5 % derate.

The first integrator's layout passes DRC and LVS in `signoff run signoff/int1.toml`, its area is 1.051e5 um2, and its planted fault (a trim unit of bit 3 moved to bit 4) is caught by LVS. A picture is in `doc/int1_layout.png`, made by `make picture` (`layout/picture.py`), and the plots of the datasheet are made by `make plots`.

The first integrator samples its input through bootstrapped NMOS gates (`sw_boot`). The testbench `boot_stress` holds every gate, drain and source pair of the gate to 1.40 V on the clock edges (own row boot_oxide_stress).

The crossings of the specification's ranges (ss and ff transistors against the other capacitor corner, and fast and hot at the lowest supply) are in `doc/crossings.md`, made by `make crossings` on the tree of commit 430be02 from 13:46 to 14:17 UTC on 2026-12-25, where every row was met at every crossing. The model was not run at the crossings.

## 3. Running it

The modulator's whole-circuit tone testbench at the typical corner is run with:

    make typ

It simulates 1050 whole-circuit cycles on int1's merged extraction, at 0.52 of the CPU a cycle of commit 0c6385f (`make speed`): about 10 to 14 minutes of CPU here and about 32 minutes on the machine where 0c6385f's cut took 3.5 s a cycle, and it says so before it starts. The tests are run as CI runs them (build from source, unit tests, then `signoff run` on every configuration in `signoff/`) with:

    bash .ci/run

Its test step is `make test`, the project's pytest suite for the measurement code in `sdm/` and the bench scripts. Other targets are listed below.

| Target | Runs |
|---|---|
| `make layout` | `layout/int1.py` in KLayout, writing `build/int1.gds` |
| `make merged` | `signoff extract` of int1 and `sdm/merge_fingers.py`, writing `build/int1_merged.spice` |
| `make picture` | `layout/picture.py` in KLayout, writing `doc/int1_layout.png` from the layout |
| `make speed` | the 80-cycle cut of `tone_typ` on commit 0c6385f, on the working tree and on the working tree with int1's merged extraction, each alone, with the CPU ratios of the tree to the base (`ratio`) and of the extraction to the schematic (`ratio_extracted`) |
| `make crossings` | each block's shortest bench at the corner crossings, writing `doc/crossings.md` |
| `make offset-before` | `trim` with the 256-cycle reading at code 0 as well, 5 samples at each corner |
| `make plots` | `plots/plots.py`, writing the datasheet plots to `doc/*.png` from the runs of `signoff run signoff/sdm.toml`; `PLOT_OPTIONS="--sim"` reads the `signoff sim` folders of each bench instead, and `--corners` and `--only` narrow the plots to the runs that exist |

The project needs these tools on the path: `signoff` (the sign-off command, `signoff help`), ngspice, xschem, KLayout, Icarus Verilog (iverilog and vvp), Yosys and OpenROAD with the stock flow under `$FLOW_HOME`, make and Python 3 with NumPy, Matplotlib and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only SIGNOFF PASS from `signoff` counts as signed off.

## 4. Simulation time

`make speed` (run alone from 16:09 to 16:14 UTC on 2026-12-24, on the tree of commit 70292ba) ran the 80-cycle cut of `tone_typ` at typ_1p20V_27C on commit 0c6385f (119.0 s of CPU), on the tree with int1's schematic (46.4 s) and on the tree with int1's merged extraction (62.0 s), one after the other: a ratio of 0.52 for the extraction, which the whole-circuit benches simulate, 0.39 for the schematic, and 1.34 between the two. The same target on the tree of commit d5a851e, an hour and a half earlier, read 0.392 and 1.44 with the base cut at 84.3 s: the machine's speed moved between the runs, so only the ratios of one run compare. The gain over the first cut comes from the static trim switches and the shorter clock generator, from a charge tolerance of 1e-13 C with a 1 ns step limit in the whole-circuit decks that judge bit densities and spectra, and from 300 ps bench clock edges. At 3e-13 C the ratio was 0.23, but the truncation test then missed the comparator's regeneration (`doc/design_notes.md`, section 6), and the bootstrapped sampling gates added devices since. The extraction's 1,573 capacitors join int1's nets into a nearly dense block of the matrix, which raises the factor time about four times; a longer step limit, a bench clock without breakpoints, KLU and moving the smallest couplings to ground were measured and not taken (section 6 of the design notes). The ratio misses the 0.3 aimed at and stands in `signoff/pending`. On a machine 3.4 times slower with 2 cores, a CI run would need several hours, so the whole-circuit runs do not yet fit every machine that CI may get.

The record lengths are the shortest that the measurements allow.

| Bench | Record | Cycles per run | Runs in CI |
|---|---|---|---|
| `tone_typ` | 24 warm-up cycles, then 1024 for the spectrum (tone in bin 3, 93.75 kHz) | 1050 | 1 |
| `trim` | 24 warm-up cycles and 16 in situ at code 0, then 24 and a 256-cycle sinc2 reading at the chosen code | 41 + 282 | 20 (5 samples at 4 corners) |
| `dc_transfer` | 24 warm-up cycles and one 256-cycle sinc2 reading at each of three levels; the model's offsets come from the first 16 cycles of the 0 V run | 846 | 4 |
| `startup` | 32-cycle supply ramp, then 128 cycles, twice the startup row's 64 | 160 | 4 |
| `model_sndr` | 24 warm-up cycles and 16 in situ at code 0 for the model's offsets | 41 | 4, and 4 more under the model fault |

That is 11,862 whole-circuit cycles a CI run before stalls and power-ups, planted faults included. A deck that starts from a power-up adds its 24 cycles (two decks in the runs of commits 4977c89 and 70292ba: 48 cycles, 11,910 in all against the budget of 12,000; none in the run of commit fa95b79), and each stall adds about one period at a 0.1 ns step limit. Of the planted faults, only the model fault reruns whole-circuit cycles, through the in-situ transient of `model_sndr`; the OTA1 fault reruns `int1_ac`, the calibration fault `cal_bench`, and the layout fault LVS. `int1_step` holds its 100 ps step only through the first 20 ns of each of its twelve timed phases 2 (a breakpoint grid) and runs at the 1 ns limit elsewhere. The model itself runs in Icarus, about 70 s of CPU for the 266,240 cycles of `model_sndr`. `.ci/run` prints the CPU of all its simulations at the end: 17,557 s (293 minutes) in the run of commit 4977c89, which took 81 minutes on a machine with 8 cores, all four planted faults included. The run of commit fa95b79 was made on two cores of the same machine (`taskset -c 0,1`) and took 178 minutes, with 19,652 s (328 minutes) of simulation CPU: the spec stage of `signoff/int1.toml` took 687 s, that of `signoff/sdm.toml` 8,580 s and its planted faults 1,165 s, so a CI run on two cores does not fit in 120 minutes. Its `int1_step` times twelve steps over 28 cycles instead of two over 23; with the grid held to the first 20 ns of each timed phase 2 it takes 67 s of CPU at slow_1p08V_85C on the merged extraction, against 132 s for a grid through the whole of the timed windows (`signoff sim`, the two run side by side on 2026-12-25).

A core deck (`trim`, `dc_transfer` and the in-situ runs of `model_sndr`) or `tone_typ` that stops with "timestep too small" has saved every node, and a run that ends before its stop writes them to a file. It continues from its last point 1 to 2 ns before the rising clock edge ahead of the stall, runs the period through the stall at a 0.1 ns step limit (0.05 ns if that stalls too), and then goes on with its own settings, with the bench clock and `tone_typ`'s tone shifted to the restart. On a stalled `trim` deck at slow_1p08V_m40C this took 0.544 of the CPU of the former continuation, which ran the deck again up to the restart point, with the same reading. `startup` still repeats a stalled transient from zero at 0.3, 0.1 and 0.05 ns, because its clock comes through a driver on the ramping supply. A core deck whose operating point is not found starts from a 0.5 us power-up of every bench level with the clock running, and keeps its own warm-up after it. Every whole-circuit bench prints its stalls and power-ups as `retries`. In the run of commit 430be02, by 17:10 UTC, 13 of the 20 `trim` samples had met 24 stalls between them, `tone_typ` 4 and three of the four `dc_transfer` runs 7, and `model_sndr` and the `startup` runs that had ended none; all were continued, and no deck started from a power-up. In the run of commit 4977c89, 17 of the 33 whole-circuit bench runs met 47 stalls between them (26 in 12 of the 20 `trim` samples, 6 in `tone_typ`, 15 in the four `dc_transfer` runs, none in `startup` and `model_sndr`), all continued, and two `trim` decks at slow_1p08V_m40C started from a power-up; every run ended with its figures, and the most in one bench process were 6. In the run of commit 70292ba, 44 of its 45 stalls fell 0.67 to 3.42 ns after a rising clock edge, where P1 rises and the comparator decides; the stalls of the later run were not placed against the clock. These stalls start in a Newton step that reaches kilovolts, through a half-resolved comparator latch (whose loop gain meets the integration formula's 1.5 C/h) or at a clock edge (`doc/design_notes.md`, section 6). They stand in `signoff/pending`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written SPICE levels above the cells |
| `layout/` | KLayout Python scripts of the first integrator and of its picture |
| `rtl/` | SystemVerilog: the calibration logic and the real-number model |
| `benches/` | ngspice and Icarus testbenches and the scripts that measure them |
| `flow/` | stock OpenROAD flow setup and timing script of the calibration logic |
| `sdm/` | measurement code: bitstream sampling, sinc2, SNDR, ideal loop, settling, offsets, noise referral, trim step, start-up count, expected calibration results, and the finger merging of int1's extraction |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `plots/` | the script of the datasheet plots |
| `doc/` | design review, design notes, crossings, the layout picture and the datasheet plots |
