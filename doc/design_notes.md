# Design notes

Each entry is a design failure met while building the modulator, with its cause and the fix, or the reason it is still open.

## 1. Analog core, first cut

| Failure | Cause | Fix |
|---|---|---|
| OTA1 gain stuck near 46 dB in its integrator | The NMOS devices reach a gm/gds of only 15 to 23 at 0.2 to 0.4 V of Vds for any channel length, so longer sinks, less branch current and a wider input pair each gained 1 to 3 dB | Open in the first cut; see the second cut below |
| Folding sink at the edge of saturation, 40.7 dB | The first VBNC diode put the folding node at 0.18 V, and the sink's gds rose to 466 uS | The cascode-bias diodes were resized (NMOS 0.5/1.5 um, PMOS 1.0/1.0 um), which puts the folding node at 0.28 V at typical |
| VBN could not share the IBIAS net | xschem gives one net one port name | VBN has its own diode fed by a PMOS mirror, which also keeps CMFB charge kicks off the mirror gates |
| No crossover in phase 1 with voltage injection alone | The OTA's gate capacitance is comparable to the Ci path, so the loop gain seen by a series voltage source stayed near 0 dB up to 10 GHz | A current injection at the same break (and at CMC) is added, and the two are combined by Middlebrook's double-injection formula |
| `.noise` stopped with too many iterations | It ran after the AC and DC analyses, and its input source had no AC value | Noise runs right after the operating point, and the input source's AC value is set by `alter` |
| Noise referred to the input came out wrong | A loop-injection source kept its AC value during `.noise` | Every injection source defaults to no AC value and is enabled by `alter` for its own run |

## 2. Analog core, second cut

| Failure | Cause | Fix |
|---|---|---|
| OTA1 gain 42.5 dB at slow_1p08V_85C | The NMOS side set the output resistance: the sinks had an Early voltage of 1.9 V at 330 uA, and the NMOS cascodes a gm/gds of 9 at 0.17 V of Vds | Sinks at L = 2 um, NMOS cascodes at L = 0.6 um and lower density, output branches from 130 to 65 uA, input pair at L = 0.4 um; gain is 51.8 dB there |
| Output common mode 40 to 46 mV below VCM | VBN came from a diode at Vds = Vgs with a 40:1 ratio to the sinks, which sit at 0.28 V of Vds | VBN comes from a replica of one output branch: a PMOS at half the tail plus one top source, a cascode at VBNC and one sink finger whose gate is tied to the cascode drain; the error is now within 5 mV |
| First replica still off by +15 to -26 mV | Its cascode ran in triode and its 5 um sink finger did not match the OTA's 10 um fingers | One 10 um sink finger, a 12 um cascode, and the PMOS sized to the 1/14 ratio |
| Longer NMOS cascode lifted the folding node to 0.37 V at ss 85 C, with the cascode at 0.12 V of Vds, and gain fell to 41.3 dB | The VBNC diode did not track the cascode | VBNC diode at 1.2/2 um, whose temperature drift follows the cascode; the sinks run at 0.26 to 0.29 V of Vds |
| Phase-1 margin of 53.9 degrees at slow_1p08V_m40C with the NMOS cascode at L = 0.8 um | Folding-node capacitance | L = 0.6 um and W = 48 um, which gives 59.3 degrees at a cost of 0.7 dB of gain |
| `noise_inband_uv` read 0.6 to 4 mV | The large inductor of the summing node's DC path let the input pair's gate-current shot noise integrate there (1/f^2), and the input noise was referred through a gain that collapses at low frequency | A noiseless 1 Gohm DC path in the AC deck, and the OTA and bias generators summed at the output and divided by the measured Cs/Ci gain |
| In-band noise of OTA1 from 1 Hz is 45 to 63 uV, against a thermal budget of 28 uV | Flicker noise of the PMOS input pair dominates; the thermal part alone is 7 to 10 uV | Open: the lower edge of the band and a flicker budget are to be set with the model, which is not built yet |
| OTA1 gain more than halves before ±0.25 V per side at slow_1p08V_85C (34.7 dB at ±0.25 V, 30.2 dB at ±0.30 V) | The four-device stacks leave saturation at 1.08 V | Open: to be closed with the corners |

## 3. Comparator, clocks, DAC drive and trim array

| Failure | Cause | Fix |
|---|---|---|
| 30 of 32 comparator decisions wrong after a full-scale decision of the other sign | The NAND latch loaded the StrongARM outputs directly, and its input capacitance depends on the latch state, so the previous decision skewed the next | Two equal inverters per side between the StrongARM and the latch; no wrong decision at any corner |
| Comparator testbench counted a missing output edge as a wrong decision when the sign had not changed | The check asked for an edge on every test cycle | An edge is required only where the expected sign changes |
| Vectors of the comparator testbench lost or misread | In ngspice's control language, vectors made before `linearize` belong to the old plot, `c` is the speed of light, and `>` redirects | Vectors are made after `linearize`, with other names, and comparisons use `gt` and `lt` |
| Trim charge 51 % low at slow_1p08V_m40C | At 1.08 V and -40 C the mid-rail bottom-plate switches are subthreshold (a 1 um switch at 0.55 V measured 436 kohm NMOS and 310 kohm PMOS) | PMOS wells tied to their own reference net and switches widened to 4 um NMOS and 12 um PMOS; the error is -0.31 % there. The layout needs separate n-wells on VTRIMP, VTRIMN and VCM |
| 3.4 fC of common-mode charge from the trim array at code 31 | The summing-node switches opened after the VCM bottom-plate switch, so its charge injection reached the summing node | The summing-node switches are gated by the early phase and open first; 0.014 fC remains |
| Trim step 0.684 to 0.756 mV on the extraction against 0.605 to 0.62 mV on the schematic | The netlist of `signoff extract signoff/int1.toml int1` on commit 0c8f137 held 61 fF (P side) and 70 fF (N side) between the group top plates and their bottom plate, and 10 fF more between the shared top plate and the N bottom plate, against 310 fF of units. The Metal4 exits of the groups ran under the units and the Metal5 sheet, the bit-4 tracks lay beside the bottom-plate tracks in channel E, the shared top plates beside the bottom plates in channel D, the bottom-plate line beside the bit-0 line, and every unit was ringed by the sheet | Top plates leave on TopMetal1 flags into the gaps between rows and on Metal4 straps clear of bottom-plate metal. The bottom plates are joined by Metal5 bars along the rows and down the far end, and leave there on a Metal3 line straight down to channel D, where a static track lies on each side of them. 18 fF per side remains in the same extraction of the new layout (about 0.55 fF a unit, most of it the TopMetal1 edge over the kit's 0.6 um plate rim) |
| First rework, slots in the sheet along the straps: step still 0.657 mV (`signoff sim signoff/sdm.toml trim_step` at typ_1p20V_27C on that tree) | 29 fF per side remained, most of it the sheet around each unit and under the joints between units | The sheet was replaced by the bars described in the entry above |
| LVS of the first rework: one bottom plate unmatched | Openings under the TopMetal1 joints, taken over the full height of the row, cut the near end of the mixed row off the sheet | The openings were kept inside the row, then dropped with the sheet |
| DRC M3.d (Metal3 area) at the bottom-plate spines | With the bottom plates routed in channel D alone, their spines reduced to single via pads | The two spines were removed |

## 4. Whole modulator

| Failure | Cause | Fix |
|---|---|---|
| Whole-circuit transient at 2.5 s of CPU a clock cycle, eight times the budget of 0.3 s | PSP evaluation of about 360 transistors at every Newton iteration, with a 0.5 ns step limit and tight tolerances everywhere | Wide switches of the first integrator are single devices (sw_nw, sw_pw, sw_tgw) instead of repeated ones, the step limit is 2 ns, and the tolerances are gear with trtol = 20 (reltol = 2e-3 at first, 1e-3 after the stalls below); a +0.25 V input gives a density of 0.746 over 64 cycles with either reltol |
| Transients stopped with "timestep too small, trouble with node ibias" | Loosened vntol and abstol, together with bias lines that swung by 100 to 250 mV each clock edge at start-up and by 20 to 50 mV afterwards | Default vntol and abstol, rshunt = 1 Tohm on every node, 1 pF of MIM decoupling on VBP, VBPC, VBNC and VBN, and 10 pF of source capacitance on the bench's IBIAS pin |
| Mid-rail transmission gates far too resistive at slow_1p08V_m40C | At 1.08 V and -40 C both devices of a gate at 0.54 V are near threshold, so the input sampling switches of the first integrator are kilo-ohms | Open: the sampling and input switches need boosted gates or their own wells; to be closed with the corners |
| Startup row read 200 cycles although the settled common modes were within 3 mV from the end of the ramp | The first startup testbench compared the common modes with VCM at every time point, so the switching spikes of every clock edge (-46 to +18 mV on the first integrator) counted as unsettled | Each common mode is read 0.5 ns before the end of phase 1, where the next stage samples it, and before the end of phase 2, where the integration is complete |
| Transients still stopped at random with "timestep too small, trouble with node ibias", always at or just after a rising edge of CLK | The run fails at every step size, which points to a device evaluation with no solution at the clock breakpoint rather than to the bias node, the first node of the matrix; reltol = 2e-3 made it frequent, reltol = 1e-3 rare | reltol = 1e-3, and 1 pF of pin and wire capacitance on the bench's CLK input, so the clock generator sees a 50 ps RC edge behind the 100 ps ramp; a failing trim sample at typical then ran through. The device is not identified, so the failure can return |
| dc_transfer stopped at the operating point of its 0 V deck (gmin and source stepping failed) in the first run | Tight tolerances (reltol = 1e-4) and undecoupled bias lines; the operating point of a circuit with latches has many near-solutions | The operating point converges with reltol = 1e-3, the bias decoupling and the IBIAS source capacitance; the 0 V point then ran at typical |
| Stalls of the whole-circuit transient could not all be removed by options and loads | See the entry on "timestep too small" above; a failing case passed with the default trtol = 7, with reltol = 1e-4 and with the larger comparator node loads, each on its own | Whole-circuit testbenches run as command benches, and a stalled transient is run once more with trtol = 7 (and, since the entry below, a second time with reltol = 1e-4 as well); each bench prints the number of such repeats as `retries`, and a stall of the last repeat fails the run |
| The comparator's decision time rose from 3.17 to 4.85 ns at slow_1p08V_m40C | The StrongARM output nodes carry 10 fF and the inner nodes 5 fF of estimated wire and buffer load, taken in to ease the stalls | Accepted: the limit is 10 ns |
| A trim sample at slow_1p08V_m40C with mismatch stopped at 8.097 us with "timestep too small, trouble with node ibias", under trap integration and again in its repeat with trtol = 7 | The deck was run again from 8.0 us with every node saved: at the last accepted point the comparator was regenerating 3.5 ns after P1 rose, and `outn` fell from 0.61 to 0.44 V in one step. Short cuts of `tone_typ` at typ_1p20V_27C that stalled under other options showed the same pattern elsewhere: with chgtol = 1e-13, P1 fell from 1.21 to 0.48 V in one 138 ps step just before the stall at 47.7 ns, and with trtol = 50 or maxord = 1 the stalls fell on CLK rising edges. With `set ngdebug`, ngspice reported node ibias (the first node of the matrix) as NaN during these decks' operating points; it prints ten such warnings at most, so none from the transients were shown. Raising itl4 to 100 left the iteration counts and the stall times of three stalling cuts unchanged. The OSDI load code of ngspice (read in its public source) hands each device the last Newton iterate, so a single NaN iterate after a large step would fail every attempt at a smaller one, which matches the failure at every step size. This cause is inferred, not seen | See the next entry |
| In the first CI run with the repeats of trtol = 7 and then trtol = 7 with reltol = 1e-4, the +0.25 V deck of `dc_transfer` at slow_1p08V_m40C stalled in all three attempts (the last at its operating point, which reltol = 1e-4 does not reach), so `function_corners` had no figure there | That deck stalls 3.7 to 5.4 ns after CLK rises, in the window where the comparator decides (4.85 ns for 1 mV at this corner), under trtol = 20 (at 8.16 us), trtol = 7 (4.85 us) and trtol = 7 with a 0.5 ns step limit (2.29 us). A stand-alone comparator with its DAC drive at slow_1p08V_m40C, fed a 3 mV sine so that most decisions start near balance, stalled within 25 to 214 cycles under reltol = 2e-3, 1e-3 and 1e-4, trtol = 7 and trap, all with the 2 ns step limit, and ran 2000 cycles without a stall with a 0.3 ns limit. During a near-balanced regeneration the differential is tiny, so the truncation error allows the full 2 ns step, longer than the latch's regeneration time; tolerances do not shorten it, a step limit does | A stalled transient is run again with a 0.3 ns step limit, then with a 0.1 ns limit and trtol = 7 (since the entry below, then also at 0.05 ns); each bench prints its repeats as `retries`. The stalled +0.25 V deck ran through with the 0.3 ns limit (and with a 0.2 ns one) at 1.26 s a cycle against about 1.0 s. The 0.3 ns limit costs 35 % more time points at typical (80-cycle cut of `tone_typ`), so it is not the default. In the CI run of commit 18abecb, 17 of 50 whole-circuit transients stalled; 14 ran through at 0.3 ns and 3 (code-0 transients of `trim` at slow_1p08V_m40C) only at 0.1 ns, so a 0.3 ns limit is not always short enough; a third repeat at 0.05 ns with trtol = 7 now follows the one at 0.1 ns, and a stall of all three fails the run |
| Whole `.ci/run` over an hour on 8 cores, against the 30 minutes aimed at | An 80-cycle cut of `tone_typ` at typ_1p20V_27C, run alone with `rusage all`, took 82 s: 13,671 time points (23 % rejected), 4.3 Newton iterations a point, and 90 % of the time in loading the 323 PSP transistors (1.25 ms an iteration). About half the points fall in the 2 ns after each clock edge, where the clock generator's chains and the switches fire one after another with 30 to 50 ps steps | Three attempts, none enough. (1) The first cut's single wide switches, 2 ns step limit and gear with trtol = 20: from 2.5 to about 1.2 s a cycle (entry above). (2) Trap integration: the 80-cycle cut took 40 % fewer points, and `trim` at slow_1p08V_m40C ran at 1.0 s a cycle against 1.56 s with gear, but one of its five samples and the tone run stalled, the sample in both repeats, so trap was not taken; with gear, reltol = 2e-3, trtol = 50, maxord = 1 and chgtol = 1e-13 each stalled within the 80-cycle cut, and vntol = 1e-5 with abstol = 1e-10 saved no time points. (3) Warm-up from 64 to 24 cycles and the startup record from 200 to 128 cycles after the ramp: about 12 % fewer whole-circuit cycles. Open in `signoff/pending`: a two-fold gain needs fewer transistors or fewer time points in the whole-circuit runs |

## 5. Known limits of the first-cut testbenches

| Limit | Reason | What covers it meanwhile |
|---|---|---|
| `int1_ac` and `int2_ac` build each integrator's loop from the OTA, CMFB and bias cells with switch transistors and single-plate capacitors of their own, not from `spice/int1.spice` and `spice/int2.spice` | The loop is broken at the OTA gates and at CMC, which the integrator subcircuits do not expose | `int1_step` and the whole-circuit benches use the integrator subcircuits themselves |
| `cs_ci`, `phase1_gain` and `phase2_gain` of `int2_ac` belong to the deck's own loop. Its switches are half the width of `sw_n` and `sw_tg`, it carries none of the 8 fF summing-node and 5 fF top-plate wire loads of `spice/int2.spice`, and the area and perimeter terms of the cap_cmim model put the Cs/Ci of its plates (12.88 um, and one 18.2 um Ci plate) 0.4 % above that of the equal 12.86 um units of `int2` | The existing figures of `int2_ac` were kept unchanged, and the ratios need the loop break at the OTA gates | `int2_step` runs `spice/int2.spice` itself, and its step sizes hold Cs/Ci together with the finite gain and the parasitics |
| `tone_typ` counts noise in the in-band bins other than DC (bins 0 and 1) and the tone's three Hann bins, and does not scale for the bins left out | A 2048-point record has only 16 in-band bins | The figure is a short-record check of function against 60 dB; the specification's SNDR rows belong to the model |

## 6. Whole-circuit cost, stalls and the in-situ offsets

| Failure | Cause | Fix |
|---|---|---|
| Whole-circuit transient at 1.1 s of CPU a cycle (80-cycle cut of `tone_typ`, 10,484 time points, 93 s) | 178 of the 323 transistors were the clocked trim array (96) and the clock generator (82), and most time points fell in the 2 ns after each clock edge, where the generator's chains fired in turn | Trim code switches made static (52 transistors, only the shared top and bottom switches clocked), clock generator reduced to one NOR and four inverters a phase (26 transistors), P1EB and P2EB removed. 7,895 points and 41 s for the same cut |
| Still 99 time points a cycle, 19 % of them rejected | Charge truncation error on the small switch and gate nodes set 10 to 30 ps steps through every edge | Whole-circuit decks only: a 300 ps bench clock edge, chgtol 3e-13 instead of 1e-14 and a 1 ns step limit. At 1e-12 C the DC transfer at -0.25, 0 and +0.25 V read the same sinc2 counts within one (61 uV) as with the defaults, but stalled more (next rows); block benches keep the defaults |
| "Timestep too small" at the first step after a rising clock edge, deterministic for a given deck | The PSP evaluations were wrapped with floating-point traps: in the failed step every node of the first Newton iterate sat at 1e4 to 1e7 V, so the linear solve itself had failed, and the NaN that followed was then handed to every shorter retry (the OSDI load starts from the last iterate). The sparse solver kept its pivot order and accepted pivots down to 1e-13 | pivrel = 0.1 and pivtol = 1e-10 in every simulation. Four decks that stalled deterministically (DC transfer at +0.25 V and 0 V at typical, a `tone_typ` cut with looser tolerances, a trim sample at slow_1p08V_m40C) then ran through; the per-iteration cost did not change |
| Stalls 1 to 5 ns after a rising edge remain, most at slow_1p08V_m40C | Same signature (every node at kV in one iterate), inside the comparator's regeneration: a cross-coupled pair whose gm exceeds gds + C/h makes the Jacobian nearly singular for steps near C/(gm - gds), about 0.1 ns. A looser charge tolerance lets the solver take such steps | Open. Tried: a clock from a smooth source without breakpoints (stalled within 10 cycles at typical), guard breakpoints 0.6 ns apart in the decision window (about half again as many points), and four tolerance settings on the five 282-cycle trim transients of slow_1p08V_m40C: chgtol 1e-13 with a 2 ns step stalled 1 of 5, 3e-13 with 1 ns 1 of 5, 1e-13 with 1 ns 2 of 5, 1e-12 with 1 ns 4 of 5. 3e-13 with 1 ns is taken; a stalled transient is still run again at 0.3, 0.1 and 0.05 ns, and `retries` counts them |
| In-situ whole offset 7.06 mV where the trimmed reading showed about 0 (slow_1p08V_m40C, sample 1) | With the inputs shorted, Cs settled through the small VCM tie (sw_tg, about 4 kohm at mid-rail there), so 10 % of the last DAC level stayed on Cs and the 16-cycle charge balance read that memory as offset | The VCM ties are two sw_tgw in parallel, as the input switches are |
| The wide transmission gate measured 4.35 kohm at 0.54 V, ss, 1.08 V, -40 C | Its PMOS well sat at VDD, so the PMOS carried 0.54 V of body bias at mid-rail, and both devices were below threshold | PMOS well tied to terminal A of the gate (the input side), 1.25 kohm there. Still eight times the plan's switch R × Cs of 0.15 ns at that corner, listed open |
| OTA1 noise referred 3.2 times over | Output noise divided by Cs/Ci, the gain of a continuous-time amplifier | 1/f part referred by (Cs + Ctop)/Cs from the phase-1 and phase-2 summing-node gains, white part folded from the top-plate noise over the closed-loop band |
| White noise bandwidth read 3.6 GHz | A series gate source reaches the summing node through a capacitive divider at every frequency | Each device's own noise integrated on the Cs top plates to 100 GHz |
| CM loop gain -6 dB flat at ff, 1.08 V, 85 C, and gain read 0.3 dB high at slow hot | The larger input pair's gate leakage (about 0.4 nA) moved the summing nodes by up to 0.38 V through the 1 Gohm DC paths of `int1_ac` | 1 TH inductor DC paths; gate-current noise left out of the noise sums |
| OTA1 settling 12.0 ns at slow_1p08V_m40C | Slew limited by the 56 uA top sources on the rising output | Top sources at 122 uA (typical) with L = 0.8 um: 8.98 ns |
| OTA1 gain stuck near 53 dB at slow hot | NMOS stack headroom at 1.08 V | Input pair 960/0.6 um, NMOS cascodes 220/1.1 um: 55.2 dB, and the 1/f noise halved |
| Sinks at L = 3 um with a matching replica moved OTA2's output common mode by +19 mV and the start-up to 128 cycles at slow hot | OTA2's 2 um sinks no longer matched the shared replica | Sinks kept at L = 2 um in 10 um fingers |
| OTA1 gain at ±0.34 V per side only 26.8 dB at slow_1p08V_85C | Four-device stacks leave saturation at 1.08 V | Open; the model takes the whole curve |
| First trim step bench: the two code-0 readings differed by 0.42 mV | The integrator common mode starts at the supply and needs about 20 cycles at ss, -40 C | 24 warm-up cycles and the own row `trim_code0_repeat` |
| Trim at +31 and -31 differed by 0.23 mV | The finite-gain leak grows with the mean of v1, which drifted 60 mV at ±31 | Code order -16, +31, -31, +16, with v1 centred first |
| Start-up read 128 cycles at slow_1p08V_85C in CI: the second integrator's common mode settled 21.9 mV from VCM | ota1's resize moved the VBN replica (bias M7 from 10.5 to 9.5 um), which ota2's switched-capacitor CMFB uses as its reference, so ota2's sinks no longer matched their current | Sinks at 50 um: slow hot met, but fast_1p32V_m40C ended at -20.2 mV (128 cycles); at 46 um typical ends at -18 mV and wanders over the band (123 cycles). Open: the CMFB needs its own reference or more loop gain |
| `dc_transfer` at typ_1p20V_27C failed in CI with D and DB both low at 5.486 us (-0.25 V deck, 2 of 256 samples) | With chgtol at 3e-13 C the charge floor of the truncation test was about 25 times the charge of the comparator's 20 fF output nodes, so the solver took 0.5 to 1 ns steps through a regeneration that began from a 31 mV difference. Gear damped it, outn and outp sat at 0.61 V for the rest of phase 1, both set inputs of the SR latch were active, and the latch itself then balanced at 0.585 V on reset (deck rerun with the comparator nodes saved) | chgtol 1e-13 C in every whole-circuit deck. The same deck then read -249.57 mV with 1e-13, 3e-14 and 1e-14 C, at 113, 139 and 153 s of CPU against 95 s at 3e-13 C |
| Stalls at clock edges and in regenerations after the pivot fix (10 of 20 trim samples repeated at least once in the CI run of 3004c07) | A trim deck of slow_1p08V_m40C that stalls 1.3 ns after the first rising edge was run with the PSP evaluation wrapped. The point before was accepted after about 40 iterations, then the first Newton update of a 0.32 ns step put the comparator's isn at -1697 V, outn at +627 V and outp at -319 V (nodes named by matching the solution vector against a full save). The latch was half resolved, so its loop gm met 1.5 C/h of gear. Newton then wandered up to 1e11 V within about 100 iterations, the PSP code returned NaN, and every shorter step began from that NaN | Open. Measured on this deck without effect: reltol, trtol, pivrel, pivtol, rshunt, itl4 (4 to 8), trap integration (the same deck and two typical trim decks also stalled under trap). KLU, gmin = 1e-10 or 1e-9, maxord = 1, abstol and vntol each moved this stall, but gmin = 1e-9 stalled another deck. At chgtol 1e-13 C, three typical trim decks that stalled at 3e-13 C ran through, and two of the corners' decks still stalled. The repeats at 0.3, 0.1 and 0.05 ns stay |
| `int1_step` at 275 s of CPU a corner on the extraction, twice in every CI run (both configurations) | A 100 ps step limit over all 23 cycles, of which only phase-2 windows 20 and 21 are timed | 1 ns limit, with breakpoints every 100 ps from 1270 ns to the end at 1380 ns: 170 s against 275 s in one run at slow_1p08V_m40C, settling 9.868 against 9.858 ns, steps within 0.5 mV |
| The faults stage of a CI run (commit 6028c67) sat for over 20 minutes in the `int1_ac` run of the planted OTA1 fault at fast_1p32V_m40C | With the NMOS cascodes at minimum length the operating point failed, the AC analysis went to NaN, and ngspice fell back to its transient operating-point search, which did not end | `int1_ac` gives its deck 10 minutes (a sound integrator takes 40 to 110 s), and a run past its limit fails with the deck's name, so the fault's row reads as failed instead of holding CI; `tests/test_benches.py` covers the limit |
| `startup` read the second integrator's common mode about 10 mV low at typical with chgtol 3e-13 C, against -5.3 to -5.9 mV with the default (same deck) | The loose charge floor left an error each period on the floating CMFB nodes, which the refresh capacitors turned into a level shift | `startup` reads waveforms, so it keeps the default charge tolerance like the block benches: 2, 6, 11 and 0 cycles at typical, slow hot, slow cold and fast cold (signoff sim of each corner on the tree before the larger boost capacitor) |
| CPU per whole-circuit cycle 0.36 of commit 0c6385f (`make speed`, 30.5 s against 84.9 s, run alone), and 13,734 s of simulation CPU in the fresh-clone CI run of 4837896 | The charge tolerance went from 3e-13 to 1e-13 C (about 1.16 times the points), the bootstrapped sampling gates added devices, and 11 of 29 whole-circuit bench runs repeated a transient after a stall, each repeat from the start at a shorter step | Open. `int1_step` now holds its short step to its timed windows (0.62 times its CPU), and itl4 of 4 to 8 changed nothing (the failing step still took about 100 Newton iterations) |
| `signoff sim signoff/sdm.toml dc_transfer --corner slow_1p08V_m40C -j 1` on commit ef67886 stalled in its +0.25 V deck at 3.68948 us, 2.0 ns after CLK rose in cycle 118, with "trouble with node ibias". The -0.25 V and 0 V decks ran through (-249.817 and -0.061 mV). The repeat of the whole deck at 0.3 ns had taken 562 s of CPU when it was stopped, unfinished | The regeneration stall of the entries above. It needs the whole circuit: the comparator with the clock generator and its DAC drive alone, at the same corner and options with a 3 mV sine at its inputs, ran 1000 cycles without a stall (and 600 cycles with reltol = 2e-3, pivrel = 1e-3, pivtol = 1e-13 and a 2 ns step). Neither does a restart one cycle before the stall reproduce it (next entry), so there is no short deck of it, and each trial costs the 118 cycles up to it | See the next entry |
| A repeat from zero at a shorter step cost 1.35 to 6 times a whole deck for every stall | The repeat reran the cycles before the stall, which had been accepted already | A stalled core deck (`trim`, `dc_transfer` and the in-situ runs) now continues instead (`core_bench.run_core`). Its record is kept up to a restart point 1 ns before the rising CLK edge ahead of the stall, where CLK is low (a period earlier if the record ends short of that point). The deck runs again to that point with every node saved and writes the last point, whose node voltages become an `.ic` file. The period from there through the stall runs at 0.1 ns with trtol = 7 (then at 0.05 ns), and the rest of the deck continues from the end of that window with its own settings, with the bench clock delayed by 1 ns. Device-internal PSP nodes are left to the operating point. The stalled +0.25 V deck above, run twice side by side on a loaded machine, took 385.6 s of CPU in all this way (stalled run, run to 3.6865 us, window and rest) against 629.7 s with the repeat from zero at 0.3 ns, a ratio of 0.61, and read +249.756 against +249.817 mV, one count of the sinc2 reading apart. On a 12-cycle cut at slow_1p08V_m40C with +10 mV at the input and a restart at 186.5 ns, the ten bits matched the uninterrupted run, the first reading of v1 after the restart was within 0.9 uV, and the next five within 0.48 mV, the window having run at 0.1 ns against the 1 ns limit of the uninterrupted run. `tone_typ` and `startup` keep the repeat from zero, because their sine and ramp sources would need shifting as well |
| A probe of the comparator latch, tried against the stalls | A source copying ten times the difference of `outp` and `outn` onto a 10 pF capacitor that loads nothing makes the truncation test follow the regeneration from 1 mV on, so steps stay shorter than the regeneration time | Not taken. The stalled +0.25 V deck ran through 122 cycles with the probe, but cost 9,420 time points to 3.6865 us against 8,113 without it (+16 %), and 9,822 with the probe gated by P1. On a 10-cycle cut of `tone_typ` at typ_1p20V_27C it took 4,827 Newton iterations against 4,270 (+13 %). With the charge tolerance back at 3e-13 C the probe cost only 8,318 points on the slow deck, but the `tone_typ` cut then stalled at 219.4 ns on the falling edge of P2 (P2 fell from 0.93 to 0.07 V and the clock generator's `go1` rose by 0.97 V in one 148 ps step), `make speed` repeated its cut (ratio 0.61 with the repeat), and the first `trim` sample at slow_1p08V_m40C stalled 0.8 ns after CLK fell. At 1e-13 C the probe costs more than the repeats it could save now that a repeat costs about half a deck. The comparator cell itself was not changed |
| Larger latch-node loads, tried once against the reproduced stall | With 20 fF instead of 10 fF of wiring on `outn` and `outp` (a netlist copy, `comp.sch` unchanged), the +0.25 V deck of `dc_transfer` at slow_1p08V_m40C ran 122 cycles without a stall, with 8,110 time points to 3.6865 us against 8,113. `benches/comp.sp` at that corner read a decision time of 6.4 ns against 4.85 ns, with no wrong decision and no overlap | Not taken. One deck that runs through says little, because any change to the circuit moves the stalls (the larger loads of the earlier entry passed one failing case too), and the change would spend 1.55 ns, 30 % of the margin to the 10 ns decision time. `trim` and `dc_transfer` were not run with it |
| Save, breakpoint and set-up costs, checked for savings | A 5-cycle continuation at slow_1p08V_m40C spent 1.6 s in loading and expanding the netlist and 4.05 s in the transient, 92 % of it in loading the device matrix. The core decks save D and DB only (and eight inner nodes in the in-situ and 0 V decks), and their only breakpoints are the four edges of the bench clock each period | Nothing changed. Output and breakpoints are not where the time goes |
| Stalls remain at slow_1p08V_m40C with the continuation in place | `signoff sim signoff/sdm.toml trim --corner slow_1p08V_m40C -j 1` on the tree of commit 52bad68: four samples ran through, and the reading deck of sample 5 stalled at 3.50355 us, 3.55 ns after CLK rose, and continued. The retries read 0, 0, 0, 0 and 1, at 1.01 to 1.20 s of CPU a cycle with other runs on the machine, and offset_after_trim (-0.122 to +0.183 mV) and residual_agreement (at most 0.122 mV) were met. `signoff sim signoff/sdm.toml dc_transfer --corner slow_1p08V_m40C -j 1` on the same tree: the +0.25 V deck stalled at 3.68948 us as before and continued (retries 1), reading -249.82, -0.061 and +249.76 mV, and function_corners (0.049 % FS) and model_agreement (0.061 % FS) were met | Open in `signoff/pending`. The stalls remain, and only their cost has fallen |
| `make speed` read 0.43 on the tree of commit 52bad68 (38.0 s against 88.3 s, no repeat) with `trim` and other ngspice runs on the machine, and 0.38 on the tree of commit 164da5b (32.1 s against 84.9 s, no repeat) beside the unit tests | The deck of `tone_typ` is unchanged since the run alone that read 0.36 | Open in `signoff/pending` |
| Whole-circuit benches could not take int1's extraction, whose netlist from Magic holds 686 transistors against the schematic's 107 | Magic writes every finger as its own device | `sdm/merge_fingers.py` (`make merged`) merges parallel fingers (same model, gate, bulk, width and length, drain and source up to a swap) into m copies of one device with the mean junction areas and perimeters, and keeps every capacitor, which leaves 112 transistors. `signoff/sdm.toml` takes the result as int1's `extracted` netlist, and netgen matches it uniquely to the schematic. At typ_1p20V_27C `int1_step` read 8.9713 ns with steps of 503.34 and -505.00 mV at 42 s of CPU, against 8.9722 ns, 503.34 and -504.98 mV at 133 s on Magic's netlist (`signoff sim` of `signoff/int1.toml`). `int1_ac` gave the same figures to the last printed digit on both netlists, at 16 s of CPU against 53 s, and `trim_step` a step of 0.6340 against 0.6345 mV and a range of 19.64 against 19.67 mV, at 79 s against 250 s (those two on Magic's netlist through a copy of `signoff/sdm.toml` without the `extracted` key) |
| The first merge read `int1_step` 9.794 ns against 8.972 ns on Magic's netlist (typ_1p20V_27C) | The fingers were summed into one device of ng fingers, and PSP then treats the diffusions as shared. At one operating point, OTA1's input-pair fingers and the input switch fingers read 2 to 10 % less gate capacitance as one device of 48 or 32 fingers than one by one | m copies of one finger, which agree with the fingers one by one in current and in gate, drain and bulk capacitance to every printed digit |
| The merged extraction took 1.37 times the schematic's CPU in the 80-cycle cut of `tone_typ` (typ_1p20V_27C) | Its 1,572 capacitors join as many distinct pairs of int1's 108 nets. The matrix fill-in rose from 1,574 to 3,562 non-zeros, and with the same time points and iterations (5,473 and 28,479 against 5,543 and 28,741) the factor time went from 2.4 to 14.2 s and the load time from 35.6 to 40.9 s (ngspice `rusage all`) | Open (see the next row). Five pairs of cuts, each merged run right after its schematic run while other simulations shared the machine, gave ratios of 1.44, 1.13, 1.56, 1.44 and 1.32 (`make speed` twice, the rest by hand on its decks). With the 1,020 capacitors under 0.5 fF that do not touch VSS left out (116 fF of 3,576 fF), one cut took 46.5 s against 45.5 s on the schematic. On the merged extraction `startup` at typ_1p20V_27C read 1 cycle, with the common modes 7.7 and 4.4 mV from VCM at the end and no retries (cell lists changed for that run only). `tone_typ`, `dc_transfer` and `trim` were not run on it |
| With int1's merged extraction listed in the whole-circuit benches, `trim` at slow_1p08V_m40C lost sample 5: the operating point of its in-situ deck failed in dynamic gmin, true gmin and source stepping and in the transient operating point, with every node NaN, and the three repeats at shorter steps failed the same way (`signoff sim signoff/sdm.toml trim --corner slow_1p08V_m40C`, samples 1 to 4 completed). In the same run `startup` at slow_1p08V_85C read 4 cycles and `dc_transfer` at typ_1p20V_27C 0.110 % FS with 4 repeats | A marginal operating point rather than a fault of the netlist: the same merged deck found its operating point by dynamic gmin stepping both with the extracted junction areas and perimeters left out (the model computes them) and with int1's mismatch switched off (mm_ok=0), two small changes of the same circuit. The same deck with int1's schematic in place of the extraction found its operating point by dynamic gmin stepping, and with Magic's unmerged extraction it failed the three stepping methods and reached an operating point only through the transient one. `.option itl1=1000`, `gminsteps=100 srcsteps=100` and a longer transient operating point did not help the merged deck. Mismatch is drawn per instance, so the extraction is a different sample of the same seed | A core deck whose operating point fails starts from a power-up (next rows) |
| The fresh-clone CI run of commit a67b864 lost `trim` at slow_1p08V_85C sample 4: the in-situ deck ran to its end, but the bench stopped on "Warning: singular matrix: check nodes vdd and n.xcore.xbias.xm3.nsg13_lv_nmos#GP" | The warning came from the first step of dynamic gmin stepping, which then completed with smaller steps, and the log check took every singular-matrix line as a failure | A singular matrix inside an operating-point search that completes is passed over (`core_bench.failure_in`); anywhere else it still fails the run, as does any error line |
| In the same run the planted OTA1 fault (NMOS cascodes at minimum length) was not counted as caught: `int1_ac` at fast_1p32V_m40C stopped with "gain table: output not monotonic in the sweep", so ota1_dc_gain had no value there, although the other three corners read 45.4, 43.6 and 36.1 dB against 50 dB | The first point of the DC sweep (-0.6 V) landed on another solution of the broken OTA, 0.06 V differential against 1.14 V at the next point, far beyond the ±0.72 V that the gain table reads | The gain table reads the monotonic run of points around the common mode and fails only when a level lies beyond it. On that run's data the faulted OTA reads 45.96 dB at the common mode, and the sound OTA of the same run gives the same table as before |
| A failed operating point of trim's in-situ deck (the merged-extraction trial, slow_1p08V_m40C sample 5) was run three more times at 0.3, 0.1 and 0.05 ns | "Transient op failed, timestep too small" matched the stall pattern, although a step limit cannot help an operating point | The stall pattern leaves out a failed transient operating point, which now fails the run at once |
| `make speed` on the tree of commit d5a851e, run alone, read 0.392 (33.08 s against 84.34 s for the 80-cycle cut of `tone_typ`) and 1.440 for the merged extraction against the schematic (47.63 s), with no repeat | Unchanged causes (the rows above); the larger sampling gates of section 7 came after the earlier reading of 0.36 | Open in `signoff/pending` |
| Where the points of a whole-circuit cycle go | The 80-cycle cut of `tone_typ` at typ_1p20V_27C (ngspice `rusage all`, 8 runs on the machine at once) took 5,565 accepted and 660 rejected points, 28,959 Newton iterations and 33.2 s, 28.6 s of it in loading the devices (about 1 ms an iteration). Folding the accepted points into one period: about 20 in the 3 ns after CLK rises, 22 in the 3.5 ns after it falls, and one a nanosecond elsewhere, where the 1 ns step limit holds | Measured for the trials of the next rows |
| Step limit of 2 or 3 ns instead of 1 ns, tried for CPU | Between edges the step limit sets the points | Not taken: 4,735 and 4,500 accepted points, but 27,023 and 27,845 iterations and 33.6 and 34.0 s against 35.0 s in the same batch (at most 4 %); the points between edges converge in few iterations |
| A bench clock without breakpoints, tried again for CPU (a tanh of a sine with 300 ps edges, then the same with one guard breakpoint from a sawtooth 0.3 ns before each edge) | Each corner of the bench clock's pulse is a breakpoint, after which ngspice starts again from a tenth of the last step, so the four corners of a period cost points | Not taken: 44.6 and 56.5 accepted points a cycle against 69.6, but the cuts stalled at 203.1 ns and at 453.5 ns, both just after a falling edge, as the smooth clock of the earlier trial did |
| KLU instead of the sparse solver, tried for the factor time of the extraction | With the merged extraction the factor time rose from 3.1 to 14.3 s of the 80-cycle cut | Not taken: with pivrel = 0.1 and pivtol = 1e-10 the operating point failed on the schematic and on the extraction alike |
| The merged extraction's factor time, analysed | int1's 1,573 capacitors join its nets into a block about a quarter full, so each factorisation works on a nearly dense block of about 100 nets: 1,075 equations and 11,708 non-zeros after fill-in against 990 and 7,511, and 4.3 times the factor time. Coupling capacitors under 0.1 fF (547 of them, 27 fF in all) moved to ground at both ends gave 3,404 fill-ins, 8.7 s of factor time and 47.0 s against 51.9 s for the unchanged extraction in the same batch; under 0.5 fF (1,019) the cut stalled at 970 ns | Not taken: the gain is small against the 1.44 ratio, and the block benches of the extracted rows would lose the couplings too |
| A second stall in the same core deck restarted from the end of the first window, not from the period before it | The length of the record, counted from the part's own zero, was compared with the absolute restart point, so every part after the first seemed to end too early and its window ran from the part's start through the stall at 0.1 ns | The record's length is counted from the part's start (`core_bench.run_core`), with a test of a second stall |
| The whole-circuit benches on int1's merged extraction again: `signoff sim signoff/sdm.toml trim --corner slow_1p08V_m40C -j 5` lost the operating point of sample 5 in its in-situ deck and again in its reading deck, as in the first trial | The marginal operating point of the rows above | A core deck whose operating point fails starts from a power-up (`core_bench.run_core`): the supply, references, inputs and control levels rise from zero in 0.5 us with the clock running, the node voltages 1 ns before the rising edge of cycle 24 start the deck, and the deck keeps its own 24-cycle warm-up after them. Sample 5 then read a whole offset of -0.205 mV, code 0 and an offset after trim of -0.244 mV, the same as the model's prediction (a run of trim.py on that sample with the run folder's header and netlist) |
| The power-up of that sample stalled 10 cycles in (at 323.3 ns, in both of its decks) | It ran at the whole-circuit charge tolerance of 1e-13 C | The power-up runs at the default charge tolerance, as the startup bench does: 74 s of CPU for its 24 cycles, no stall. A stall in it repeats it from zero at a shorter step |
| After the power-up, the in-situ run of sample 5 settled into the alternating pattern 1010..., with v2 at +128 and -58 mV, so the comparator offset read +35.3 mV with a resolution of 92.7 mV, against 10 to 24 mV for the other samples | An idle pattern that the loop may hold at zero input; the comparator offset is bracketed only by the levels it decides between | Accepted: the whole offset by charge balance (-0.205 mV) does not depend on the pattern, and a comparator offset in front of two integrators is shaped by the loop |
| A failed operating point was still repeated at shorter steps by the repeats from zero (`run_ngspice`) | ngspice reports it twice, as "Transient op failed, timestep too small" and as "Timestep too small; initial timepoint", and the stall pattern left out only the first line | The stall pattern leaves out both (test with the whole log text) |
| A stall still cost the run up to it once more: the continuation ran the deck again from zero to the restart point to write every node there. With the extraction, the reading deck of `trim` sample 2 at slow_1p08V_m40C stalled at 6.1588 us, 197 of its 282 cycles in | The stalled run saved only D and DB | Every part of a core deck that runs at the deck's own settings saves every node, and if its transient ends before its stop it writes them as a binary raw file (`core_bench.with_stall_state`). The continuation starts from the last point of that file at or before the restart point, 1 to 2 ns before the rising edge (CLK low), with the bench clock delayed to that edge, and the rerun is left for a run that kept no file. That deck, run twice side by side: 565.9 s of CPU this way against 1039.6 s with the rerun (0.544), both reading +0.244 mV like the signoff run. Sample 3's reading deck, which stalled at 126.9 ns, read +0.305 mV with the same first 40 bits as before |
| `tone_typ` repeated a stalled transient from zero at 0.3, 0.1 and 0.05 ns | Its tone source and its power measurement over the whole run stood in the way of a continuation | `tone_typ` continues like a core deck: a continued part's sine sources take the phase 360 f t0 of their start t0 (`core_bench.shifted_sines`, with a test against an uninterrupted source in ngspice), and `tone_post` averages the power column of the record after the warm-up by the trapezoid rule, as `meas avg` did. `startup` keeps the repeat from zero: its clock comes through a driver on the ramping supply |
| With the extraction in the whole-circuit benches, `make speed` (run alone from 16:09 to 16:14 UTC on 2026-12-24, on the tree of commit 70292ba) read 0.52 of commit 0c6385f's CPU a cycle on the extraction (61.98 s against 119.03 s), 0.39 on the schematic (46.39 s) and 1.34 for the extraction against the schematic | The extraction's factor and load time (rows above). The base cut took 119.0 s here against 84.3 s an hour and a half before on the same machine, so only the ratios of one run compare | Open in `signoff/pending` |
| The fresh-clone CI run of commit 70292ba, the first with the extraction in the whole-circuit benches, met 45 stalls in 18 of its 33 whole-circuit runs (26 stalls and power-ups in 13 of the 20 `trim` samples, 6 in `tone_typ`, 15 in `dc_transfer`, none in `startup` and `model_sndr`), against 15 in 10 runs on the schematic in the run of commit 6b36232. It passed, in 73 minutes and 17,683 s of simulation CPU against 58 minutes and 14,465 s | 44 of the 45 stalls fell 0.67 to 3.42 ns after a rising edge of CLK, where P1 rises and the comparator decides; the extraction's couplings put the clock lines and the summing nodes into one block of the matrix | Open (`stalled_transients`). Each stall now costs about a period at 0.1 ns. The guard of run_core fails a bench process after 8 stalls in all; the most in one process were 6 (`trim` typ_1p20V_27C sample 4, `tone_typ`, `dc_transfer` typ_1p20V_27C), so the guard is near |
| In the same run, at codes other than 0 the transistors' residual after trim differed from the model's prediction by up to 0.854 mV (residual_agreement, at most 1 mV), and the largest residual was -1.28 mV (offset_after_trim, within ±2 mV), against at most 0.183 mV and 0.31 mV on the schematic in the run of commit 6b36232. At typ_1p20V_27C the four samples at codes 1 to 3 read 0.79 to 0.85 mV above the model, while the sample at code 0 agreed; at the other corners the differences at codes ±1 and ±2 ranged from -0.85 to +0.61 mV | The in-situ window, not the trim array. Typ_1p20V_27C sample 5's decks from that run, rerun by hand: its reading deck at code 0 instead of 2 read -0.305 mV against +0.977 mV at code 2, a step of 0.64 mV a code as `trim_step` reads (the T pins behind 1 ohm instead of 1 kohm read +0.916 mV). Its in-situ deck run for 282 cycles gave by charge balance -1.084 mV over cycles 24 to 40, the window that the bench uses, but -0.328, -0.324, -0.310, -0.124 and -0.517 mV over the windows 40 to 56, 56 to 88, 88 to 152, 152 to 216 and 216 to 280, and -0.367 mV over all 256, against the sinc2 reading of -0.305 mV; all windows held as many ones as zeros, so the integrator's gain does not enter. On the extraction something still settles between cycles 24 and 40, and the model, given -1.084 mV, chose code 2 where code 0 or 1 was right. The whole offsets in situ were larger than on the schematic (-1.72 to +0.86 mV), so codes up to 3 were chosen, where the schematic's were 0 or ±1 | Taken first for a window that starts too early, whose later start would have cost about 16 more whole-circuit cycles in each of the 28 in-situ runs of a CI run. The next row found the reading's ends at fault, not the circuit's settling, and mends the reading |
| The in-situ whole offset on the extraction depended on where its 16-cycle window lay (previous row): typ_1p20V_27C sample 5 run alone for 121 cycles on this tree read -1.084 mV over cycles 24 to 40 and -0.29 to -0.35 mV over most other windows from cycle 16 on, but -1.13 to +0.48 mV wherever a window began or ended on a cycle after a large step of v1 (|v1| near 340 mV), so the window was not unsettled; its ends were | v1 was read at the end of phase 2, 0.5 ns before CLK rises, where on the extraction it still missed its level by up to about 6 mV after a large step, and the balance took the integrator's gain as Cs/Ci = 0.5 where the extraction's steps fit 0.497 to 0.498. Over 16 cycles, an error e at one end moves the reading by e/8 | The charge balance reads v1 14 ns after CLK rises, near the end of phase 1, where the first integrator holds its charge and its output has settled, and fits the gain with the offset by least squares over the window's cycles (`offsets.fitted_charge_balance`); the OTA and comparator offsets are still read at the end of phase 2, where the comparator sees v2. On the same 121-cycle run the window starting at cycle 24 then read -0.344 mV, and the windows from cycle 20 to 100 read -0.323 ± 0.024 mV (-0.385 to -0.269 mV); from cycle 16 on they were within 0.04 mV of that, so the 24-cycle warm-up stands. `signoff sim signoff/sdm.toml trim --corner typ_1p20V_27C` on this tree then chose codes -1 to 2 and read residuals of -0.366 to +0.305 mV, at most 0.122 mV from the model's prediction, against 0.854 mV before; the in-situ readings at code 0 (-0.990 to +0.240 mV) lay within 0.08 mV of the residuals of the earlier run at codes 0 to 3 less 0.64 mV a code. In the fresh-clone CI run of commit 4977c89, residual_agreement read at most 0.122 mV and offset_after_trim -0.488 to +0.305 mV over the 20 samples, and the fitted gain 0.496 to 0.498 |
| A continued record held one time twice where a window met the part after it (found by the test of a stall that keeps its nodes) | With a restart at a kept point rather than exactly 1 ns before the edge, the window's last time, written with ten digits and shifted by its start, landed within rounding of the next part's first | `merge_records` takes a point within 1 fs of the last one kept as the same point |

## 7. Bootstrapped input sampling gate

The input sampling gates of the first integrator are sw_boot cells: an NMOS switch whose gate is lifted above its input by a 665 fF boost capacitor, charged to VDD in phase 2. The gate's own load (about 115 fF on the extraction) shares that charge, so the lift is about 0.8 VDD rather than VDD. Figures of this section come from `signoff sim signoff/sdm.toml switch_ron` at each corner on this tree unless a row names another run.

| Failure | Cause | Fix |
|---|---|---|
| Sampling gate R × Cs of 0.150, 0.428, 1.566 and 0.067 ns (typical, slow hot, slow cold, fast cold) against 0.15 ns | The wide transmission gate at mid-rail had both devices near threshold at 1.08 V, 1.4 kohm at slow_1p08V_m40C | Bootstrapped NMOS gate, 24 um switch: 0.057, 0.091, 0.093 and 0.040 ns, the boosted Vgs at least 0.88 V |
| Gate never turned on at slow_1p08V_m40C with a PMOS pulling the pass device's gate (node N) down on P1B | A PMOS stops at its threshold, so N stayed near 0.5 V and the pass PMOS from the top plate to G was off at 1.08 V | NMOS pull-down (MND) to the capacitor's bottom plate |
| 1.65 V across MND's gate oxide at fast_1p32V_m40C for about 40 ps at turn-on (transient of the cell alone with the bench clock, VIN = VCM + 0.25 V, a design deck not kept) | The boost capacitor and its plates float with only about 30 fF to ground, so charging G (about 90 fF) dragged both plates down until MI clamped the bottom plate to the input, which reached -0.38 V. A larger capacitor (21 um) and a wider MI did not help | MND switched on P1E, so N falls while MB still holds the bottom plate, and the pass PMOS narrowed to 0.8 um, so that G charges slower than MI clamps. The bottom plate dips to -0.07 V and no oxide sees more than 1.39 V in that deck, against 1.37 V of clock overshoot on the phases themselves |
| Boosted Vgs fell from 1.04 to 0.81 V with an NMOS from the bottom plate to the input on P1 | It lifted the top plate above VDD before G had risen, and the charging PMOS MT, whose gate is G, fed the charge back to VDD | Removed; MI alone, gated by G, connects the bottom plate |
| `int1_settling_extracted` at typ_1p20V_27C read 10.24 ns against 8.97 ns before (`signoff run signoff/int1.toml` on this tree and on its parent) | The up-step undershoots by about 0.5 mV near 10 ns into phase 2 on both trees, and the 0.1 % band is 0.503 mV: the new tree reaches -0.516 mV there, the old one -0.496 mV. The waveforms differ by under 30 uV | None needed: the other corners moved by 0.1 ns or less (11.70, 9.83 and 8.25 ns), all within 12 ns |
| `switch_ron` transient stalled at the turn-off edge at slow_1p08V_m40C at reltol = 1e-3, and its operating point failed at 1e-4 | G falls by 1.9 V in 50 ps at that edge | The transient runs at reltol = 1e-4 from zero (uic), and the first cycle settles the clock generator and the boost capacitor |
| `trim_step` at the crossing ss_bcs_1p08V_m40C read +7.70 mV at code 0 and a code-0 spread of 2.88 mV, with v1 rising about 5 mV a cycle (build/crossings/runs/trim_step/ss_bcs_1p08V_m40C). The same run on the trim layout branch read -0.14 mV and on the CMFB branch +0.16 mV, and on the sampling gate branch +9.68 mV | On the extraction the 340 fF capacitor lifted G only 0.63 to 0.70 V above VCM at ss, -40 C, since G carries about 115 fF. At bcs the P-side gate, which has more wiring on G and CT than the N side, reached VCM + 0.4 V only 8 ns into phase 1, so a bottom plate that started at VREFP still sat 14 to 21 mV above VIP when P1E fell. This happens in every other cycle on one side only, so it reads as a constant charge (saved nodes of the same deck, 40 cycles at ss_bcs and ss_typ) | Boost capacitor 21 um square (665 fF). The same crossing reads -0.55 mV at code 0, a spread of 0.017 mV and a step of 0.622 mV |
| The larger lift raises the largest transient across MP and MNP (G to N, after P1E falls) from 1.40 to 1.53 V, and across MND from 1.39 to 1.44 V, at fast_1p32V_m40C with VIN = VCM + 0.25 V (cell alone with the bench clock, a design deck not kept) | The falling P1E pulls the floating node N from VIN down by 0.42 V through MND's gate, about 50 ps before G falls, and G now sits 0.14 V higher | An NMOS (MNH, 1 um) from N to the bottom plate, gated by G, holds N at the input until G has fallen below the input plus a threshold, which is also where MNP starts to lift N. In a transient of three cells alone with the bench clock, at VCM - 0.25 V, VCM and VCM + 0.25 V (a design deck not kept, run through `signoff sim` at fast_1p32V_m40C and typ_1p20V_27C), G to N peaks at 1.37 and 1.25 V, against 1.57 and 1.45 V without MNH in the same deck. No pair of MP, MNP or MNH then exceeds 1.39 and 1.27 V, which is what the clock phases alone reach (1.385 and 1.267 V). `switch_ron` reads 0.030 ns and a boosted Vgs of 1.11 V at fast_1p32V_m40C, 0.065 ns and 0.96 V at slow_1p08V_m40C, 0.043 ns at typ_1p20V_27C and 0.068 ns at slow_1p08V_85C. `signoff run signoff/int1.toml` passes with MNH drawn |
| The same deck shows two pairs still over 1.4 V at fast_1p32V_m40C. MC's drain to source reaches 1.49 V at VCM + 0.25 V (1.43 V at typ_1p20V_27C), and MND's gate to the bottom plate 1.43 V at every input level (1.32 V at typ_1p20V_27C) | MOF pulls X to ground at turn-off while G still sits at the input plus the lift. MND's gate carries the clock's own overshoot to 1.385 V while the bottom plate dips under ground as G charges at turn-on | `benches/boot_stress.sp` now repeats that deck and is kept (row boot_oxide_stress, at most 1.40 V). On the old sizes its first version read 1.462 V on MC's drain to source at VCM + 0.25 V, 1.431 V on MND's gate to the bottom plate and 1.407 V on MND's gate to N at fast_1p32V_m40C. The bottom plate fell to -0.11 V while P1E had already settled at 1.32 V: until MI turns on, G's first charge comes from the floating plates, because MT (2 um) feeds too little from VDD. MT at 6 um holds that dip to -0.02 V. MC at 16 um keeps X higher while MOF pulls it down, so that G follows X closely. In the same deck at fast_1p32V_m40C with the cell netlist edited, MC's drain to source still read 1.448 V with MT alone and 1.408 V with MOF at 2 um alone. MOF at 2 um with MT read 1.392 V but opened the gate 20 to 30 ps later, so MC was widened instead. `signoff sim signoff/sdm.toml boot_stress` reads 1.287, 1.246, 1.311 and 1.383 V at typ_1p20V_27C, slow_1p08V_85C, slow_1p08V_m40C and fast_1p32V_m40C. At fast_1p32V_m40C MC's drain to source is 1.331 V and MND's pairs 1.326 and 1.349 V, and the largest pair is MOF's gate to source at 1.383 V, the overshoot of P1B itself. MC's drain and MT's gate add to G's load, so `switch_ron` reads 0.046, 0.073, 0.070 and 0.033 ns at the same four corners, with a boosted Vgs of at least 0.937 V. `trim_step` at slow_1p08V_m40C reads a step of 0.605 mV, a range of 18.76 mV and a code-0 spread of 0.009 mV, and `signoff run signoff/int1.toml` passes with extracted settling of 8.97, 11.71, 9.83 and 8.19 ns |
| `boot_stress` first read 2.03 V, MNH's gate to bulk at VCM + 0.25 V at fast_1p32V_m40C on the old sizes | G stands at the input plus the lift over the substrate while MNH, MI and MS are on, and then their channels, not the substrate, face the gate oxide | Gate to bulk is counted only while the gate is below both source and drain, where it bounds the oxide voltage. A stand-in gate in `tests/test_boot_stress.py` shows both cases |
| `boot_stress` stopped at both slow corners with a timestep of 6e-24 s at 39.06 ns, on the falling edge of the DAC data | Not traced. The typical and fast runs completed with the same edge | D moves at 0.3 of the period, and every corner completes |

The n+ drains on G and the n-well of the boost PMOS sit at up to 2.04 V (fast_1p32V_m40C, VIN = VCM + 0.25 V) against the substrate. That is a junction to the substrate only, whose breakdown is far above it; no gate oxide and no drain-to-source path carries more than VDD plus the edge transients above.

| The second integrator's common mode read 14 to 18 mV below VCM at typical in `startup`, although `int2_ac` put its settled level at -4.6 mV | A switched-capacitor CMFB senses with a gain of one, so more loop gain would not help: its reference error and any charge error of each period reach the output undivided. Three parts were found. The VBN replica sat 4.6 to 6.7 mV from ota2's need (`out_cm_v` of `int2_ac` at the four corners with 46 um sinks). The comparator resets on the fall of P1, while the refresh capacitors were still on CMC, so its kick was sampled onto them. The largest part was the whole-circuit charge tolerance of 3e-13 C, which leaves a charge error on the floating CMFB nodes every period and moves the level by that charge over the 25 fF refresh capacitor: the same `startup` deck at typ_1p20V_27C read -5.3 to -5.9 mV with the default tolerance against -14 to -18 mV with 3e-13 | Refresh capacitors of 100 fF (a 100 fF copy alone gave -8 to -11 mV at typical), the CMC-side refresh switches on P1E so that they open before the comparator resets (-3.4 and +0.5 mV with both), and sinks at 45 um. `signoff sim signoff/sdm.toml startup` on this tree reads 2, 6, 13 and 0 cycles at typ_1p20V_27C, slow_1p08V_85C, slow_1p08V_m40C and fast_1p32V_m40C, with the second integrator's common mode at -1.0 to +3.8, -4.6 to +1.8, -9.5 to +2.5 and +2.8 to +9.7 mV over cycles 8 to 127 of those runs. `int2_ac` keeps 59.0 degrees of phase margin and 79.2 degrees of common-mode margin at worst over the four corners. The fast_1p32V_m40C run needed two repeats after stalls, and its end-of-phase-2 reading of +9.6 mV sits at the edge of a 10 mV aim |

## 8. Calibration logic

| Failure | Cause | Fix |
|---|---|---|
| cal_bench did not elaborate ("Unable to bind variable") | Icarus 13 does not pass a string parameter of one module on as the string parameter of an instance | The model keeps its default parameter file name, and each case runs vvp in a folder of its own that holds `model_parameters.txt` |
| The model stopped on the first case's parameter file | The written value carried Python's quotes | Values are written bare |

## 9. Calibration logic through the stock flow

The first two entries were met with a stand-in RTL of sdm_cal's ports, outside the tree, before `rtl/sdm_cal.sv` existed.

| Failure | Cause | Fix |
|---|---|---|
| The clock tree stage stopped with RSZ-0060 (buffer limit) after 104 hold buffers | A hold margin of 0.2 ns on top of a clock uncertainty of 0.2 ns that applied to hold as well asked for 0.4 ns on every short register-to-register path | Uncertainty of 0.25 ns for setup and 0.05 ns for hold, and a hold margin of 0.05 ns |
| Global and detailed routing took 43 s and 153 s of wall time for about 300 cells | The platform's Metal1 to Metal5 tracks miss the cell pins | Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (`flow/cal/make_tracks.tcl`) and a layer adjustment of 0.3, which brought them to 11 s and 39 s |
| The first STA session of `cal_flow` stopped with a segmentation fault | `sta::max_fanout_violation_count` crashes OpenROAD 26Q2 in a fresh session until `report_check_types` has run | `flow/cal/slack.tcl` writes the limit report first, and the bench failed as it should on the crash |
| The root clock buffer of sdm_cal drove 16 branches against Liberty's fanout limit of 8 | With 100 um between clock buffers the tree of this 186 um die had no buffer between the root and the 16 branches | 50 um between clock buffers, after which no clock net drives more than 5 pins |

## 10. Real-number model and its benches

| Failure | Cause | Fix |
|---|---|---|
| `rtl/sdm_model.sv` did not compile in Icarus at its Newton function | `solve` is a SystemVerilog keyword (constraint ordering) | The function is named `balance` |
| The model's first uniform draws averaged 1.1e-11 instead of 0.5 | `$itor` of a 53-bit slice of the generator state kept only its low 32 bits as a signed integer | The uniform draw takes the top 31 bits |
| The model's error for a missing parameter named none | Icarus 13 prints an empty string for a conditional operator between two string function calls in `$fatal` | The name is put in a variable first |
| `trim` and `dc_transfer` stopped at slow_1p08V_85C and typ_1p20V_27C: phase-1 gain 0.998 below 1 | On int1's schematic, which carries no wire loads, the summing node holds almost no parasitic beside Ci, and mismatch moves the AC reading by 0.2 % | A phase-1 gain within 1 % below 1 is read as Cp = 0; the extraction reads 1.12 (Cp 0.25 pF) at typ_1p20V_27C |
| The model's Cp leaves out OTA1's input gate capacitance | The injection source of `int1_ac` sits in series with the gates, so the gates lie beyond it and the phase gains do not see them | Open: the leak that the model computes from finite gain is low by that capacitance over Ci; its effect on the SNDR was not measured |

## 11. First integrator at full-scale steps from the centre

The runs below are `signoff sim signoff/sdm.toml int1_step` (and `int1_ac`, `model_sndr`) at slow_1p08V_85C on int1's merged extraction, on trial copies of the tree of commit 2d36e77, on 2026-12-25. The settling figures are the worst of three steps from the centre to ±0.5 V differential and back.

| Failure | Cause | Fix |
|---|---|---|
| `int1_step` read 11.82 ns at slow_1p08V_85C while steps from the centre to ±0.5 V took 13.88 ns | The bench held v1 wherever its first alternating steps left it, so its two timed steps ran between -0.18 and +0.32 V and never ended near full scale | The bench holds v1 at the centre for 16 cycles and times three steps out to +0.5 V and back and three to -0.5 V and back, with phase 1 at 15.625 ns |
| The first record of the new bench had both outputs at VDD for five cycles | The operating point leaves the CMFB charge undefined, and the common mode took about 12 cycles to come back | 16 hold cycles instead of 8, and the post script prints the common mode's largest error at the ends of the timed steps (`cm_error_mv`). A first version refused a record whose error passed 0.1 V, which turned the planted VBN replica fault (the common mode 358 mV high at slow_1p08V_85C) into a crash of `model_sndr` instead of a low SNDR. With the figure printed, `model_sndr` at slow_1p08V_85C on a patched copy read 59.15 dB against 68 |
| Steps out settled in 13.44 to 13.88 ns and steps back in 10.1 ns | With 122 uA in each top source against 292 uA in each half of the tail, the rising output slewed at less than half the rate of the falling one. The output common mode fell 64 to 68 mV below its final level 4 ns into phase 2 and was still 6.1 to 9.5 mV low at 12 ns. Near ±0.25 V per side the output stack turned that common-mode tail into a differential one (7.8 to 9.0 mV at 8 ns, 1.3 to 1.5 mV at 12 ns) | See the rows below |
| With the top sources over half the tail (27 fingers), the sinks at 30 fingers and the cascodes scaled with their current, the steps out still took 11.79 ns, and OTA1's gain fell to 52.1 dB | The common-mode dip was gone (1 to 3.4 mV at 4 ns), but the steps out kept a tail of about 1.4 ns time constant against 0.7 ns for the steps back. The steps out sped up as the PMOS cascode was narrowed, which points at the capacitance that it adds to the top node and at its headroom at the high output | Narrower cascodes M7 and M8: 10.76 ns at 160 um, 10.41 ns at 110 um |
| With the top sources over half the tail and the cascodes at 160 um, the model's SNDR fell to 67.66 dB | OTA1's gain at ±0.30 V per side fell from 32.0 to 26.5 dB, because the collapsed output resistance near full scale scales with the branch current, and the first integrator's distortion set the SNDR | Top sources at 20 fingers, 0.38 of the tail (sinks 26, NMOS cascodes 300 um, PMOS cascodes 150 um): 9.52 ns, 53.1 dB at the common mode, 28.9 dB at ±0.30 V per side and 68.71 dB of model SNDR |
| Trials not taken | VBNC lowered by a 3.2 um bias diode: 13.83 ns. VBPC raised by a 3 um bias diode: 10.65 ns, but it moves OTA2's bias too. Top sources at L = 1.2 um: no gain back (51.2 dB). NMOS cascodes at L = 1.5 um: 0.7 dB more gain, but 62.5 degrees of phase margin and 11.43 ns. CMFB sense caps doubled: the common-mode loop ran at 38 MHz against 10 MHz, but the load took the steps out to 15.75 ns. Top sources at 17 fingers: 10.13 ns, with a slow tail of 0.3 mV against the 0.5 mV band, and at 15 fingers 12.10 ns | None |
| DRC Cnt.c on the first layout with the new sizes: two tap-strip contacts 41 nm from the end of their Activ | The contact loop of a well's tap strip stopped 200 nm before the strip's end, less than the contact's width plus its 70 nm enclosure | The loop stops 230 nm before the end |
| `int1_step` took 250 s of CPU at slow_1p08V_85C on the merged extraction against 42 s before (`signoff sim`, on one core) | The 100 ps breakpoint grid runs from phase 2 of cycle 16 to the end of the record, through twelve 50 ns phases 2 and the phases 1 between them, where the steps settle within the first 12 ns of each | The grid is a PWL of 100 ps corners over the first 20 ns of each timed phase 2, repeated every period. Run side by side at slow_1p08V_85C (`signoff sim`, one core each): 67.4 s of CPU against 132.3 s for the old grid, a ratio of 0.51, with settle_ns 9.5186 against 9.5188 ns and every step within 0.004 ns; typ_1p20V_27C, slow_1p08V_m40C and fast_1p32V_m40C read 7.30, 6.40 and 5.82 ns as before |
| The planted OTA1 fault (`tests/faults/ota1_short_cascode.patch`) no longer applied to the resized schematic | Its context lines carried the old widths of M3 to M10 | The patch was made again from the new schematic, with the same slip (M5 and M6 at L = 0.13 um); `signoff sim signoff/sdm.toml int1_ac` at slow_1p08V_85C on a patched copy read 40.0 dB against 50 |
| The faults stage of the CI run of commit 0cc43d1 failed: under the planted OTA1 fault, `int1_ac` at slow_1p08V_m40C stopped on an ngspice error, "measure cugf_b when(WHEN): out of interval", so ota1_dc_gain had no value there | With the NMOS cascodes at minimum length the phase-2 common-mode loop gain is -2.23 dB at 1 kHz (1.15 dB in phase 1): the loop never reaches unity, and a measure of its unity-gain frequency finds no crossing | The deck prints each loop's gain at 1 kHz in both phases and seeks the crossing only where both are above unity; the script notes a loop below unity and leaves out its crossing figures, whose rows then have no value. On a patched copy at slow_1p08V_m40C `int1_ac` read 32.4 dB of DC gain against 50 and left ota1_cm_pm without a value; the sound circuit reads 15.5 and 13.9 dB of common-mode loop gain at 1 kHz there and every figure as before. `int2_ac` keeps the old measures: an OTA2 loop that stays below unity still voids that run with an ngspice error, which fails its rows, and no planted fault aims at OTA2 |
