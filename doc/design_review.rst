==============================================================================
Design review of the modulator plan
==============================================================================

1. Scope
========

The plan was reviewed before any design work against the specification, the
locked limits and the known tool traps. The reviewers worked concrete cases by
hand arithmetic and ideal-loop difference equations, without circuit
simulation, and reported only faults they could show with a failing case. The
plan was corrected for each finding and no requirement was eased.

2. Findings
===========

The table below lists each finding with its failing case, its severity, the
fix taken into the plan, and the bench or run that covers it. A bench marked
"not built" belongs to a part of the specification that is still listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - INT1 swings ±0.34 V per side at -6 dBFS. A four-device folded cascode
       at 1.08 V leaves about 100 mV per device, and hard clipping at
       ±0.30 V per side costs 17 dB.
     - high
     - Swing is specified as gain against level: at least 50 dB at the output
       common mode and no hard clipping out to ±0.34 V per side at 1.08 V.
       The model takes gain against output level from a DC sweep.
     - ``int1_ac`` prints ``gain_p034_db`` and ``gain_m034_db`` from a DC
       sweep at every corner. The model side (``model_sndr``) is not built.
   * - R2
     - With the switches frozen, the summing nodes and CMFB gates of the AC
       and noise decks touch only capacitors and gates, so the operating
       point is set by gmin and the output sits at a rail.
     - high
     - Each such node gets a DC path that AC does not see: a large inductor
       in series with a source at the steady-state voltage.
     - ``int1_ac`` and ``int2_ac`` print ``out_cm_v``, the operating-point
       output common mode, beside gain and phase margin.
   * - R3
     - A PMOS-input StrongARM resets both outputs low, so a NAND latch drives
       D = DB = 1 through phase 2 and both DAC switches short VREFP to VREFN.
     - high
     - NMOS-input StrongARM with outputs precharged high and a NAND SR latch.
     - ``comp`` prints ``decision_ns`` for 1 mV and ``both_high`` at every
       corner (own rows); ``tone_typ`` rejects a sample with D and DB equal.
   * - R4
     - Settling at slow_1p08V_85C with wcs caps: 3.3 ns slew and 11 ns linear
       settling give 14.3 ns against 12 ns.
     - high
     - Budget set at the slow hot corner: gm of OTA1 at least 2.1 mS at
       85 C, switch R × Cs at most 0.15 ns, OTA1 about 1 mW.
     - ``int1_step`` at every corner.
   * - R5
     - Trim units add kT/C, and OTA noise adds 1.4 to 1.9 times kT/C, so the
       in-band noise reaches 28 to 30 µV and the SNDR falls to 67.9 dB at some
       tone frequencies.
     - high
     - Unselected trim units never join the summing node. The thermal noise
       budget is 28 µV at slow hot. The test tone is fixed at 63.96 kHz,
       bin 131 of 65536.
     - ``int1_ac`` prints the ``.noise`` estimate of OTA1 in its integrator
       as input-referred in-band noise beside the kT/C figure. The model that
       uses it (``model_sndr``) is not built.
   * - R6
     - OTA1's offset reaches the input multiplied by (Cs + switched trim +
       top-plate parasitic)/Cs, 1.16 to 1.33, while the model added it 1:1.
     - high
     - The model refers OTA1's offset through the switched capacitance of
       each code. The offset budget is input-referred.
     - ``trim`` takes the offsets of OTA1, OTA2 and the comparator from one
       shorted-input transient of ``sdm_core`` per sample, 5 samples at each
       corner. The model-side comparison is not built.
   * - R7
     - The residual budget left out the sinc2 reading error and a plain SAR
       leaves up to one LSB: 2.21 mV against 2 mV.
     - medium
     - Each SAR decision compares the residual against half an LSB.
     - ``cal_bench`` and the model-chosen code of ``trim`` are not built.
   * - R8
     - 22,000 to 27,000 whole-circuit cycles a CI run at an unmeasured
       0.3 s a cycle, doubled by faults that rerun the trim row.
     - medium
     - One transient per sample gives the offsets and the offset before
       trim. Faults aim at short benches. The rate is measured before record
       lengths are fixed.
     - ``trim`` prints ``cpu_s_per_cycle``; the rates at typical and at the
       slow cold corner with mismatch, and the CI time, are in the README.
   * - R9
     - The model-agreement row runs without mismatch and allows 2.5 mV, so
       it cannot catch a wrong offset referral.
     - medium
     - An own row compares the model's offset before trim with the
       transistors' per sample.
     - ``trim`` prints the transistor side; the model side is not built.

3. Findings on the first transistor landing
==========================================

The first landing (whole modulator on first-cut transistors, working at
typical) was reviewed by reading its netlists, benches and waveforms and by a
fresh-clone CI run on a slower machine. The table below lists each finding,
the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - An 80-cycle cut of ``tone_typ`` took 82 s of CPU on one machine and
       281 s on another; a CI run on the slower one had done 12 of 20 trim
       samples after 66 minutes. 178 of 323 transistors were trim and clock
       logic, and a CI run held about 17,500 whole-circuit cycles.
     - high
     - Static trim code switches (52 transistors), a clock generator of one
       NOR and four inverters a phase (26), a charge tolerance of 1e-13 C
       and a 1 ns step in the whole-circuit decks only (3e-13 C damped a
       comparator regeneration into a balanced latch), pivot thresholds that
       remove the stalls at clock edges, an in-situ trim transient of 41
       cycles with one 282-cycle reading at the chosen code, a 1024-cycle
       tone record, and a breakpoint grid in ``int1_step`` that holds its
       short step to the timed windows: 11,534 whole-circuit cycles a run
       before repeats. A stalled core deck or ``tone_typ`` keeps every node
       and continues from its last point before the clock edge ahead of the
       stall, without running again up to it (0.544 of the CPU of the former
       continuation on one stalled deck), and a deck whose operating point
       fails starts from a power-up. Every testbench that lists int1,
       the whole-circuit ones included, simulates its extraction with the
       parallel fingers merged.
     - ``make speed`` (ratio in the README), ``retries`` of every
       whole-circuit bench, the simulation CPU that ``.ci/run`` prints.
       Open: the ratio is 0.52 on the extraction (0.39 on the schematic)
       against 0.3, and stalls still occur, 47 in the CI run of commit
       4977c89, all continued (attempts in the design notes).
   * - R11
     - ``int1_ac`` divided the output noise by Cs/Ci and so referred OTA1's
       noise about 3.2 times over, and did not fold the white part.
     - high
     - 1/f part referred like offset, by (Cs + Ctop)/Cs, from 977 Hz to
       250 kHz; white part folded from the closed-loop bandwidth (an
       estimate); breakdown by device group beside kT/C. Own rows hold all
       added noise to 25 uV at slow hot and 30 uV elsewhere, OTA1 to 18 uV
       at slow hot.
     - ``int1_ac`` on the extracted integrator at every corner;
       ``tests/test_noise.py`` for the referral arithmetic.
   * - R12
     - OTA1's gain fell from 51.8 dB at the common mode to 25.0 dB at
       ±0.34 V per side at slow hot.
     - medium
     - Input pair 960/0.6 um and NMOS cascodes 220/1.1 um: at least 55 dB at
       the common mode at every corner. ``int1_ac`` prints the gain from the
       common mode to ±0.36 V per side in 0.02 V steps for the model. The
       gain at ±0.34 V per side stays low at slow hot and is listed in the
       design notes.
     - ``int1_ac`` at every corner and at the crossings.
   * - R13
     - A 2048-point SNDR of the ideal loop spreads from 62.6 to 76.4 dB with
       start state and phase, so 72.2 dB on transistors showed only that the
       modulator converts.
     - medium
     - ``tone_typ`` (now 1024 cycles) also prints ``ideal_sndr_db``, the
       SNDR of the ideal loop fed the same samples over the same record.
     - ``tone_typ``; ``tests/test_ideal.py`` and ``tests/test_benches.py``.
   * - R14
     - No bench showed the trim array's step and range on transistors, and
       the mid-rail switches at slow cold were listed open.
     - medium
     - ``trim_step`` prints the trim at codes ±1, ±16 and ±31 by charge
       balance, with own rows on step and range. The trim array's layout
       keeps top-plate wiring away from the bottom plates, which took the
       extracted step from 0.68 to 0.76 mV down to 0.61 to 0.64 mV.
       ``switch_ron`` prints the input sampling gate's resistance against the
       0.15 ns budget. The sampling gates are bootstrapped NMOS switches
       (sw_boot), 0.033 to 0.073 ns, and the VCM ties are as wide as the input
       switches, which removed a 10 % DAC memory on Cs in the shorted-input
       transient. The charging PMOS MT and the turn-off cascode MC were widened
       so that no thin-oxide terminal pair sees more than 1.40 V on the clock
       edges (1.383 V at fast_1p32V_m40C).
     - ``trim_step``, ``switch_ron`` and ``boot_stress`` at every corner;
       ``trim``.
   * - R15
     - ``int1_step`` never stepped from the centre to full scale; such steps
       took 13.88 ns at slow_1p08V_85C.
     - high
     - Centred steps out and back; OTA1's top sources at 0.38 of the tail,
       narrower PMOS cascodes.
     - ``int1_step`` at every corner.
