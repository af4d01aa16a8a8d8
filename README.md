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

RESULTS_TABLE

## 3. Running it

The modulator's whole-circuit tone testbench at the typical corner is run with:

    make typ

The tests are run as CI runs them (build from source, unit tests, then `signoff run` on every configuration in `signoff/`) with:

    bash .ci/run

Its test step is `make test`, the project's pytest suite for the measurement code in `sdm/`.

The project needs these tools on the path: `signoff` (the sign-off command, `signoff help`), ngspice, xschem, make and Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only SIGNOFF PASS from `signoff` counts as signed off.

## 4. Simulation time

SIM_TIME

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
