# ocotillo-sigma: second-order delta-sigma modulator on IHP SG13G2

ocotillo-sigma is the baseband ADC channel of a zero-IF receiver: a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2. It is clocked at 32 MHz with a 250 kHz band (oversampling ratio 64) and runs from a 1.08 to 1.32 V supply over -40 to 85 C. Full scale is ±0.5 V differential, set by the bench references. The loop is the Boser-Wooley form with half-gain branches, and a 6-bit trim array on the first summing node takes out the loop's offset under a start-up calibration.

Only what `signoff` reports as SIGNOFF PASS is signed off. The modulator is not signed off yet: the rows and parts that stand open are listed in `signoff/pending`, which CI prints.

## 1. Block diagram

The signal path and the blocks that build it are shown below.

```
 VINP/VINN ─►[input short]─►[Cs1 1 pF]─►(Σ)─►[INT1: ota1, Ci 2 pF, cmfb_sc]─►[Cs2 0.25 pF]─►(Σ)─►[INT2: ota2, Ci 0.5 pF, cmfb_sc2]─►[comp]─► D, DB
                                         ▲                                      ▲                                                │
                              trim_dac (T5..T0)                        DAC ±VREF (dacdrv)  ◄──────────────────────────────────────┘
 CLK ─►[clkgen]─► P1, P2 and early phases          IBIAS ─►[bias]─► VBP, VBPC, VBNC, VBN
```

The leaf cells are xschem schematics in `cells/`, and the levels above them are hand-written SPICE in `spice/`.

| Block | File | Contents |
|---|---|---|
| sdm_core | `spice/sdm_core.spice` | Analog top: bias, clock generator, both integrators, comparator, DAC drive |
| int1 | `spice/int1.spice` | First integrator: ota1, cmfb_sc, Cs 4 × 250 fF and Ci 8 × 250 fF per side, sampling, DAC and top-plate switches, input short, trim array |
| int2 | `spice/int2.spice` | Second integrator: ota2, cmfb_sc2, Cs 250 fF and Ci 2 × 250 fF per side |
| ota1, ota2 | `cells/ota1.sch`, `cells/ota2.sch` | Folded cascode, PMOS input pair, NMOS folding sinks driven by the CMFB; ota2 is ota1 at 0.3 times the width |
| cmfb_sc, cmfb_sc2 | `cells/cmfb_sc.sch`, `cells/cmfb_sc2.sch` | Switched-capacitor CMFB, sense caps of 200 fF and 50 fF |
| bias | `cells/bias.sch` | Mirrors of the 10 uA bench current, VBN from a replica of one output branch |
| comp | `cells/comp.sch` | NMOS-input StrongARM, outputs precharged high, buffered into a NAND SR latch |
| clkgen | `cells/clkgen.sch` | Non-overlapping two-phase generator with early phases and complements |
| dacdrv | `cells/dacdrv.sch` | DAC switch drives P2 AND D and P2 AND DB |
| trim_dac | `cells/trim_dac.sch` | Sign and 5-bit magnitude, cap_cmim units of 10 fF switched between VTRIMP and VTRIMN |
| switches | `cells/sw_*.sch`, `cells/inv.sch` | NMOS, PMOS and transmission-gate switches, static inverter |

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

Every figure below is from the schematic with estimated wire loads (no block is drawn yet), printed by `signoff run signoff/sdm.toml` in the `.ci/run` of commit 18abecb on a clean clone on 2026-12-23 (08:51 to 09:52 UTC, verdict SIGNOFF OPEN); the table lists each row's figure at the four corners of the specification (typ_1p20V_27C, slow_1p08V_85C, slow_1p08V_m40C, fast_1p32V_m40C). A figure in bold misses its limit and stands in `signoff/pending`.

| Row | Figure | Limit | typ | slow 85 C | slow -40 C | fast -40 C |
|---|---|---|---|---|---|---|
| ota1_dc_gain | int1_ac.dc_gain_db | ≥ 50 dB | 53.9 | 51.8 | 54.7 | 56.2 |
| ota1_pm | int1_ac.pm_deg | ≥ 55 deg | 72.2 | 65.5 | 59.3 | 71.7 |
| ota1_cm_pm | int1_ac.cm_pm_deg | ≥ 55 deg | 113.9 | 116.6 | 115.4 | 114.5 |
| ota2_pm | int2_ac.pm_deg | ≥ 55 deg | 63.6 | 61.9 | 59.6 | 63.0 |
| ota2_cm_pm | int2_ac.cm_pm_deg | ≥ 55 deg | 95.1 | 96.2 | 106.1 | 96.3 |
| int1_settling | int1_step.settle_ns | ≤ 12 ns | 9.99 | 9.81 | **12.10** | 8.20 |
| startup | startup.settle_cycles | ≤ 64 cycles | 0 | 4 | 9 | 0 |
| function_typ | tone_typ.sndr_db | ≥ 60 dB | 72.2 | | | |
| power | tone_typ.power_mw | ≤ 3 mW | 1.09 | | | |
| function_corners | dc_transfer.error_pct_fs | ≤ 1 % FS | 0.11 | 0.22 | 0.10 | 0.07 |
| comp_decision (own) | comp.decision_ns | ≤ 10 ns | 0.88 | 1.91 | 4.85 | 0.50 |
| comp_wrong (own) | comp.wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| comp_both_high (own) | comp.both_high | 0 | 0 | 0 | 0 | 0 |

The rows of the real-number model (sndr_model and its 74 dB stretch row, model_agreement), of the model-chosen trim code (offset_after_trim) and of the calibration logic (cal_bench, cal_reset and the three cal_flow rows) have no bench yet. The `trim` bench already runs its five mismatch samples at every corner and prints the offset before trim, the offsets of OTA1, OTA2 and the comparator, and the offset at the code rounded from the transistor reading (`offset_at_code_mv`), which is not the specification's model-chosen code.

Further figures printed by the same runs are listed below.

| Figure | typ | slow 85 C | slow -40 C | fast -40 C |
|---|---|---|---|---|
| OTA1 gain at ±0.34 V per side (int1_ac.gain_p034_db), dB | 35.4 | 25.0 | 34.6 | 52.7 |
| Output common mode at the operating point (int1_ac.out_cm_v), V | 0.597 | 0.537 | 0.536 | 0.655 |
| OTA1 in-band noise from 1 Hz, input-referred, `.noise` estimate (int1_ac.noise_inband_uv), uV | 59.0 | 59.5 | 45.1 | 63.0 |
| of which thermal (int1_ac.noise_thermal_uv), uV | 8.3 | 9.7 | 7.0 | 6.8 |
| kT/C of Cs, same referral (int1_ac.ktc_uv), uV | 16.1 | 16.8 | 13.5 | 14.9 |

ngspice has no periodic noise analysis, so the noise figures are `.noise` estimates of OTA1 and its bias in phase 2, referred to the modulator input through Cs/Ci. Flicker noise of the PMOS input pair dominates the in-band figure.

## 3. Running it

The modulator's whole-circuit tone testbench at the typical corner is run with:

    make typ

The tests are run as CI runs them (build from source, unit tests, then `signoff run` on every configuration in `signoff/`) with:

    bash .ci/run

Its test step is `make test`, the project's pytest suite for the measurement code in `sdm/`.

The project needs these tools on the path: `signoff` (the sign-off command, `signoff help`), ngspice, xschem, make and Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only SIGNOFF PASS from `signoff` counts as signed off.

## 4. Simulation time

The whole-circuit transient of `sdm_core` (323 PSP transistors) costs far more than the 0.3 s of CPU a clock cycle that was budgeted for it. The rates below come from the `.ci/run` of commit 18abecb named in the results, where up to eight ngspice runs shared this 8-core machine, with the options of `signoff/sdm.toml` (gear, reltol = 1e-3, trtol = 20, a 2 ns step limit). `trim.cpu_s_per_cycle` divides all the CPU time of a sample, repeats of stalled transients included, by the cycles it delivered.

| Run | Corner | CPU per clock cycle | Source |
|---|---|---|---|
| `tone_typ`, 2072 cycles | typ_1p20V_27C | about 1.1 s | 38 minutes between the run's deck and its finished log; ngspice runs on one thread, so this wall time is its CPU time to within the load of the machine |
| `trim`, 5 samples | slow_1p08V_m40C, mismatch | 1.06 s for sample 1, which ran without a repeat; 2.07 to 2.70 s for samples 2 to 5, whose stalled transients ran again with the 0.3 ns step limit (the code-0 transients of samples 2, 3 and 5 stalled there too and ran with the 0.1 ns limit) | `trim.cpu_s_per_cycle` |
| `trim`, 5 samples | typ_1p20V_27C, mismatch | 1.02 to 1.04 s without a repeat, 1.39 and 1.44 s with two | the same figure |
| `trim`, 5 samples | fast_1p32V_m40C, mismatch | 1.01 to 2.04 s | the same figure |

These rates set the record lengths, which are the shortest that the measurements allow.

| Bench | Record | Cycles per run | Runs in CI |
|---|---|---|---|
| `tone_typ` | 24 warm-up cycles, then 2048 for the spectrum (tone in bin 4, 62.5 kHz) | 2072 | 1 |
| `trim` | 24 warm-up cycles and one 256-cycle sinc2 reading, at code 0 and again at the rounded code when it is not 0 | 282 or 564 | 20 (5 samples at 4 corners) |
| `dc_transfer` | 24 warm-up cycles and one 256-cycle sinc2 reading at each of three levels | 846 | 4 |
| `startup` | 32-cycle supply ramp, then 128 cycles, twice the startup row's 64 | 160 | 4 |
| `int1_step` | 23 cycles at half rate | 23 | 4 |

That is at most about 17,500 whole-circuit cycles, or 5 to 8 CPU hours a CI run with the repeats. The whole `.ci/run` named above took 61 minutes on 8 cores (3644 s from start to end), against the 30 minutes aimed at and within the hard limit of 120; the miss is listed in `signoff/pending`, and the three attempts to shorten it are in `doc/design_notes.md`. In that run 17 of the 50 whole-circuit transients stalled (15 of the 33 of `trim`, 2 of the 12 of `dc_transfer`, none of `startup` and `tone_typ`): 14 ran through with the 0.3 ns step limit, and 3 stalled again and ran through with the 0.1 ns limit.

A transient that stops with "timestep too small" (after a large step through the comparator's regeneration or a clock edge, see `doc/design_notes.md`) is run again with a 0.3 ns step limit, then with a 0.1 ns and last with a 0.05 ns limit, both with trtol = 7, and each whole-circuit bench prints the number of such repeats as `retries`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written SPICE levels above the cells |
| `benches/` | ngspice testbenches and the scripts that measure them |
| `sdm/` | measurement code: bitstream sampling, sinc2, SNDR, settling, offsets, start-up count |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
