=======================
Culvet design review
=======================

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each fault below is one they showed with a concrete failing case, followed by the cases of a second review. The table keeps the fix and the bench or run that covers each case, with its status for the schematic as it stands. A status names the run that was made; "open" means the case still fails or has not been run.

Faults of the first review
==========================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - Boost legs added to M2 change the current density in M4 and M6, so VREF1 settles 4 to 5 % low at ss_cold while boosted.
     - high
     - The boost is a replica of the whole core at 32 times its width (own mirror, stack, VREF2 branch and both trim arrays) that shares only VREF1 and VREF2 through switches.
     - wakeup bench: DC with the replica joined and not joined (``boost_offset1_pct``, ``boost_offset2_pct``, under 0.1 % at tt and ff_hot), then the transient. Met at tt and ff_hot; open at ss_cold, where the loop's VB node settles over milliseconds (see the design notes).
   * - DR2
     - Charging from 0 V through the loop alone is exponential and takes milliseconds; a kick that stops when VB rises quits with VREF1 near ground.
     - high
     - The kick senses VREF1 directly (XMS) and is held on by a latch fed from the kicked mirror; a switched leg (M2K) adds stack current during the kick so that VREF1 keeps pace with VREF2.
     - wakeup bench prints ``vref1_at_boost_pct``; startup bench starts from the zero state at every corner.
   * - DR3
     - Boost legs on the core mirror gate load it with about 1.6 pF and a 190 us time constant.
     - medium
     - The replica has its own mirror (GR) and its own kick, so the core gate keeps its own load.
     - wakeup bench (replica joined and not joined) and the supply current printed by the wake-up run.
   * - DR4
     - With M4 on the substrate, body effect puts the zero-TC point near 0.26 V.
     - medium
     - M4 and M7A in isolated p-wells with the body on their sources, narrow and long M4 units, M6 as two L = 20 um devices in series, and a 4:1 ratio of IA to the stack current. VREF1 is 0.283 V at zero TC at tt.
     - tc bench (best codes and both outputs at 27 C) and macro bench at tt.
   * - DR5
     - Minimum-length drivers and buffers leak about 1 nA each at ff and 70 C.
     - high
     - Long or stacked devices in every VDD gate that is off in power-down, cross-coupled level shifters at the VCCD boundary, a header on each mirror, and a switched n-well for the replica.
     - pd bench at ff_hot, printing each leaf's current (0.56 nA in all against 2 nA).
   * - DR6
     - The sequencer's only reset was PD: VDD late, a VDD dip with PD low, or VCCD ramping with PD low left VREF_RDY wrong.
     - high
     - loop_ok combines the kick's VREF1 sense with a headroom canary that trips when VDD falls below 1.0 to 1.25 V; either clears VREF_RDY asynchronously and restarts the sequence. The datasheet requires PD high while the supplies ramp.
     - startup bench (VDD ramp and dip with PD low, all corners met), macro bench with the project row ``rdy_clear_on_vdd_dip`` (met at tt and ff_hot; open at ss_cold with the extracted core, where the outputs move by 1.06 and 1.22 %), logic bench cases ``loop_lost_in_*`` and ``loop_lost_between_edges_in_*`` (loop_ok falling in every phase and between edges, around the model; met), RTL unit test.
   * - DR7
     - A clock stopped during wake-up holds the boost on at about 28 times the supply limit.
     - medium
     - No fix in hardware; the datasheet requires CLK from PD falling until VREF_RDY.
     - logic bench cases ``clock_stopped_in_*`` (the clock stopped in every phase, VREF_RDY stays low until it resumes; met) and the RTL unit test; idle bench stops the clock only after VREF_RDY.
   * - DR8
     - A trim change after VREF_RDY moves the outputs by up to 1.8 % under a high VREF_RDY, through intermediate codes.
     - medium
     - Both codes are registered and handed over on one clock edge; a change clears VREF_RDY and reruns kick, boost and tail.
     - macro bench with the project row ``rdy_rerun_on_trim`` (met at all corners), logic bench cases ``trim_after_ready``, ``trim_twice_between_edges`` and ``trim_twice_across_edge`` (met), and the RTL unit test.

Cases of the second review
==========================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - A core-to-replica mismatch left after the boost decays too slowly in the tail, so VREF_RDY can rise with an output more than 1 % off.
     - high
     - The joined outputs settle to the replica's value, so the residual is the core's own offset. The core's mirror units are 2 um2 and its stack devices large, which gives a VREF1 sigma of 0.64 % at tt.
     - Project row ``rdy_after_settle_mismatch`` on the wakeup bench with fixed-seed samples at tt. Open at ss_cold with the other wake-up rows.
   * - 2
     - The replica has no start-up and cannot turn on within the boost phase.
     - high
     - The replica has its own culvet_startup instance and kick devices, armed by REPLICA_EN, which the sequencer raises one kick phase before BOOST_EN joins the outputs.
     - wakeup and startup benches include the replica.
   * - 3
     - Plain inverters at the VCCD to VDD boundary leak when VCCD is below VDD.
     - high
     - Every VCCD signal enters the VDD domain through a cross-coupled level shifter, which draws no static current.
     - Project row ``pd_current_lowvccd``: the pd bench with VDD at 1.95 V and VCCD at 1.6 V, 0.56 nA at ff_hot, met.
   * - 4
     - A sampled loop_ok can leave VREF_RDY high after the loop has collapsed, with the clock stopped or with a dropout shorter than a period.
     - high
     - loop_ok low clears VREF_RDY asynchronously and sets a restart request asynchronously, which the next clock edge serves.
     - RTL unit test with the clock stopped and with a dropout between two edges (passes).

Findings on the first macro
===========================

Two reviewers ran their own decks on the landed macro. Each finding below was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - RV1
     - ngspice's default gmin of 1e-12 S sits across every junction and carried 13 pA of a 125 pA stack at ss_cold, so every figure was biased.
     - high
     - Every configuration simulates with gmin at 1e-15, with iteration limits raised for the extracted core at ss_cold.
     - gmin bench and the project row ``gmin_independence``: at most 0.02 mV between gmin 1e-15 and 1e-17, met at every corner. Every bench was rerun.
   * - RV2
     - At ss_cold the kick drives VB to 0.86 V against 0.55 V, VB settles over hundreds of microseconds, and VREF_RDY rises with VREF1 several percent low.
     - high
     - Phases of 3 kick, 8 boost and 1 tail periods, which met the wake-up again at tt and ff_hot. Four attempts at ss_cold are recorded in the design notes, none met.
     - wakeup bench and the project rows at ss, 0 C, 1.95 V. Open at ss_cold and listed.
   * - RV3
     - The isolated p-wells of M4 and M7A had no junctions in the schematic; tied to VDD they would cost the supply rejection.
     - medium
     - Each deep n-well is tied to its own p-well body. The drawn core carries the tubs' capacitance through extraction, and the replica carries the kit's junction diodes. The core tubs' leakage is not simulated, because on VREF1 it pulls the trim search into the zero-current state.
     - psrr and pd rerun with the extracted core and the replica diodes. Leakage open and listed.
   * - RV4
     - At ff, 70 C, VDD 1.5 V with codes 15/15 the headroom canary keeps loop_ok low, so VREF_RDY never rises.
     - medium
     - Not fixed. Every canary sizing tried that frees this case lowers the trip at tt below the 0.9 V dip of the macro bench.
     - Project row ``rdy_at_low_vdd_hot`` on the idle bench. Open and listed.
   * - RV5
     - VDD-level signals drove PMOS gates on VCCD, which leak 0.38 nA per instance with VDD at 1.5 V and VCCD at 1.95 V.
     - medium
     - The loop_ok NAND runs on VDD and crosses to VCCD through a latch with NMOS gates only, plus an override that pulls loop_ok low when VDD is lost.
     - pd and idle benches print the VCCD current: 0.07 nA in power-down at ff, 70 C, VDD 1.5 V, VCCD 1.95 V (0.78 nA before). Fixed.
   * - RV6
     - The wake-up transient placed the sequencer's transistors before the macro, so its mismatch draws belonged to another die than the DC final values.
     - medium
     - Every deck places the macro and its loads first and the sequencer after.
     - Project row ``rdy_after_settle_mismatch``: every sample now settles to its own DC value; 2 of 10 still miss and are listed.
   * - RV7
     - Size comments on XM6A, XMS and XMCD3 contradicted the simulation.
     - low
     - The comments give the simulated zero-TC codes, overshoot and trip points.
     - Reading of cells/culvet_core.spice and cells/culvet_startup.spice. Fixed.
   * - RV8
     - The DUT line, loads and nodeset were copied into every deck, two sets of net names were in use, and pd copied culvet_analog's wiring.
     - low
     - One include for the macro, loads and nodeset, one for the sequencer, one set of net names, and a pd bench that derives the leaf split from culvet_analog.
     - Unit tests of benches/common and every bench run. Fixed.

Review of the revised wake-up budget
====================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - RB1
     - Less gate area on VB with W/L kept moves the zero-TC point off the TRIM1 range.
     - high
     - Attempts 2 and 3 of the design notes kept L and narrowed M6 instead. They found the zero-TC code but raised the best-code TC at tt to 80 to 120 ppm/C, so neither was adopted.
     - Scratch TC searches at three corners, recorded in the design notes.
   * - RB2
     - A larger stack share raises VREF1 and breaks the supply row at 15/15.
     - high
     - Attempt 3 used a stack share of 12/32 with narrower M6, drawing 12.6 nA at 15/15, but was not adopted (see RB1).
     - Supply current at 15/15 recorded in the design notes; the idle bench judges the sizing in use.
   * - RB3
     - The joined output mode, not only VB, limits the boost.
     - high
     - Eight boost periods instead of six. A replica of 64 was tried and made ss_cold worse, because the outputs follow the replica's VBR more closely.
     - wakeup bench; attempt 1 of the design notes.
   * - RB4
     - The tail removes little of the core-to-replica offset, so VREF_RDY can rise with an output more than 1 % off.
     - medium to high
     - The tail is now one period; the offset must stay under 1 % by matching. Its sigma is 0.53 % (VREF1) and 0.67 % (VREF2) at tt.
     - ``rdy_after_settle_mismatch`` at tt (2 of 10 miss, listed). The wake-up with 10 samples at ss_cold was run once and is recorded in the design notes.
   * - RB5
     - The wake-up table did not match the sequencer.
     - medium
     - VREF_RDY rises on the 15th CLK edge after PD falls with 3, 8 and 1 periods, at most 458 us.
     - Sequencer unit tests and the wakeup bench. Fixed.

Review of the changed wake-up
=============================

A reviewer with no part in the change read the specification and the plan and ran its own decks on the changed sequencer, start-up latch and extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - NR1
     - tt with codes 0/0: VREF_RDY rises at 448 us with VREF1 4.4 % and VREF2 4.6 % below final, because the kick takes VB to 0.84 V against 0.52 V.
     - high
     - The same lever as ss_cold: a kick that leaves VB near final.
     - Scratch transient at tt, 0/0. Open, listed in signoff/pending.
   * - NR2
     - ss_cold: VREF_RDY rises with VREF1 4.4 % and VREF2 2.4 % low, and at VDD 1.95 V with 4.6 % and 2.4 %.
     - high
     - See RV2.
     - wakeup bench and the rows at ss, 0 C, 1.95 V. Open, listed.
   * - NR3
     - ff, 70 C, VDD 1.5 V, codes 15/15: loop_ok stays low and VREF_RDY never rises.
     - high
     - See RV4.
     - ``rdy_at_low_vdd_hot``. Open, listed.
   * - NR4
     - tt after VREF_RDY: a VDD step from 1.95 to 1.5 V in 10 us moves VREF1 by 2.5 % and VREF2 by 2.7 %, and the canary does not trip.
     - medium
     - Not fixed. The core wiring now keeps VB and the outputs off the supply nets (VB to VDD 2.3 fF instead of 41.7 fF), which raised the supply rejection at 1 kHz from 36.7 to 43.6 dB, but not far enough.
     - Scratch transient at tt. Open, listed.
   * - NR5
     - The sequencer unit test still compared the d_cosim wrapper at the old 2/6/4 split, so it failed.
     - medium
     - The testbench defaults and the test list follow the 3/8/1 split.
     - tests/test_seq.py. Fixed.

Review of the second landing and of the wake-up plan
====================================================

A reviewer ran held-out cases on the second landing, and another read the wake-up plan against the specification and ran operating points of the schematic. Their findings changed the core's sizing, the start-up cell and the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - RV9
     - tt, codes 5/9: the model reaches 1 % at 173 and 209 us while the transistors take 330 and 347 us, so it overstates the margin of VREF_RDY by 138 us.
     - high
     - The model's wake-up is to follow each phase of the transistor waveform, fitted in the same bench run, with 1 % times never earlier than the transistors'.
     - Not built yet; the model keeps its one-level, one-time-constant phases. Open (``signoff/pending``).
   * - RV10
     - ss_cold, 10 C, 1.95 V, codes 2/3: the model is off by 0.38 mV on VREF1 and 0.79 mV on VREF2, because its line term is fitted at codes 8/8 only.
     - medium
     - Fit the line term across the codes of both trims and compare at both supply ends and the extreme codes.
     - Not built yet. Open (``signoff/pending``).
   * - RV11
     - The drawn core was 149 by 225 um for about 960 um2 of gate.
     - medium
     - Denser rows and wiring: blocks side by side in bands, source and drain tracks over their own channel, diode drains strapped to their gates.
     - ``signoff run signoff/culvet_core.toml``: 114.2 by 106.5 um (12,155 um2 with the VREF2 kick leg, 10,682 um2 before it, against the reference design's 10,800 um2), DRC and LVS clean. Met.
   * - RV12
     - tt, TRIM1 5 to 6 at 85 us after PD falls: the new code restarts the kick and VREF_RDY rises at 508.8 us.
     - low
     - The wake-up row assumes steady codes, so the datasheet says that a code change restarts the sequence.
     - Datasheet, Operation. Met.
   * - RW1
     - The kick must release and loop_ok rise within 75 us of PD falling; at ss, 0 C, 1.5 V with codes 9/8 it rose at 87 us.
     - high
     - The kick releases once VREF1 (XMS) and VREF2 (XMT, which also makes the release follow the output that needs the charge) are both up, with a VREF2 kick leg (XM3K, XSWK2) that charges VREF2 during the kick.
     - wakeup bench, ``loop_ok_us``: 45 us at ss_cold and 1.5 V, 18 us at 1.95 V on the schematic, and the replica's kick ends within 10 us of its enable. Met.
   * - RW2
     - Codes 0/0 at ss_cold: the stack current falls to 47 pA and the VB time constant to 700 us.
     - high
     - Narrower TRIM1 range (a base of 24 units with segments 1/2/4/8), a stack share of 1.5, and a boost of ten periods for TRIM1 codes 0 to 2.
     - Sizing sweep (tau_VB 56 us at the best code, 88 us at code 0), rows ``rdy_after_settle_codes_0_0`` and ``rdy_after_settle_codes_15_15`` at tt and ss_cold. Met at tt; open at ss_cold at codes 0/0 (see RS2).
   * - RW3
     - The handover offset had no budget; one of ten samples at tt settled 13 us after VREF_RDY.
     - high
     - Goal of 0.3 % sigma on both outputs at the handover; the faster core's own modes absorb what is left at tt.
     - Sizing sweep (0.40 % and 0.58 %, goal missed), row ``rdy_after_settle_mismatch`` at tt, and ``make wakeup-mismatch`` at ss_cold, recorded in the design notes.
   * - RW4
     - ss_cold, a 20 us dip to 0.9 V: the canary's pull-down held its gate charge for about 100 us, so it did not trip.
     - medium
     - A stored-supply dip detector (XMDC, XCM, XMD) pulls the canary output up once VDD falls 0.6 V below its pre-dip value, and a capacitor from VDD to H1 (XCH) makes the pull-down follow VDD. The canary's mirror copies shrink to IA/16 and IA/32 (0.62 nA at tt with 15/15).
     - Rows ``rdy_clear_on_vdd_dip`` and ``rdy_at_low_vdd_hot``: met at every corner on the schematic (loop_ok falls 1.4 us after VDD reaches 0.9 V at ss_cold).
   * - RW5
     - A cut-area core moved both levels about 15 % low, under the kick's fixed VREF1 trip.
     - medium
     - The area on VB is kept and the levels are stated: VREF1 250 to 291 mV and VREF2 499 to 582 mV at codes 8/8 across the corners.
     - tc bench (27 C levels at the best codes) and the wakeup bench's ``loop_ok_us``. Met; see RS3 for the margin of ``function_typical``.

Review of the chosen sizing
===========================

A reviewer with no part in the sizing ran the project's benches on the schematic of the "plan" row of the core sizing sweep (``signoff sim signoff/culvet.toml BENCH --schematic --samples 0 -j 1 --corner C``), with the start-up cell as it stood during the review, plus operating points and TRIM1 sweeps of fixed-seed mismatch draws in scratch decks made from the benches' own netlists. The findings below were each shown by a run. The kick's release figures were still being tuned, so they appear only where they set a failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - RS1
     - ss_cold, best codes 8/8 (``wakeup --corner ss_cold``): 665.7 us, and VREF_RDY rises 218 us before VREF1 settles. At the handover VB is within 0.84 mV of final, yet VREF1 is 1.06 % low. A scratch copy of the same transient shows the replica's VBR within 2.5 mV there and G 2.5 mV above final, so the mirror current is about 8 % low. Joined, VREF1 only moves from -1.30 to -1.12 % between 350 and 436 us, so the joined loop has a mode far slower than tau_VB (56 us). The kick leaves VREF1 at +9.7 % and VB at +65 mV when the boost starts. At ss, 0 C, 1.95 V the wake-up is 775.8 us, with VREF1 1.15 % low and VB 1.9 mV low at the handover. A VB budget of 2 mV is itself 0.8 % of VREF1 at ss_cold.
     - high
     - The boost budget must bound VREF1 and G as well as VB. The joined loop's slowest mode should be measured with a small step on VREF1, replica joined, at ss_cold and its lowest codes, and budgeted in place of tau_VB alone. The kick should leave VREF1, not only VB, near final when the boost starts. The 42.5 us of margin fits one more boost period at most.
     - Rows ``wakeup``, ``rdy_after_settle`` and ``wakeup_slow_high_vdd`` at ss_cold (missed), the wakeup bench's ``vref1_handover_pct`` beside ``vb_handover_mv``, and a joined-step deck recorded in the design notes. Open.
   * - RS2
     - ss_cold at low TRIM2 codes. With codes 0/0 VREF_RDY rises at 508.8 us after PD falls with VREF2 5.5 % high and VREF1 2.0 % low, and VREF2 is still 2.8 % high at 4 ms, so ``rdy_after_settle_codes_0_0`` gives no figure. With codes 8/0 (``--at trim1=8 --at trim2=0``) the boost has 8 periods, VREF2 is 11.4 % high at its start and 2.8 % high at VREF_RDY, and it settles at 3962 us (margin -3515 us). At 1.95 V it does not settle within 4 ms. TRIM2 code 0 leaves N at 0.25 and 60 pA in the VREF2 branch, so the joined VREF2 mode is about 5 pF/(33 gm7/2) = 155 us and the core alone about 5 ms. No budget covers the VREF2 node, and the longer boost is keyed on TRIM1 only.
     - high
     - Narrow TRIM2. Its best code is 8 at all three corners and in the first mismatch draw at tt, so half-weight segments on a larger fixed M3 raise N at code 0 and lower it at code 15, which also frees supply current. Budget the VREF2 node at the lowest TRIM2 code at ss_cold, and key any longer boost on both codes. The kick's VREF2 release must hold at the lowest final VREF2 (421 mV at ss_cold).
     - ``rdy_after_settle_codes_0_0`` at ss_cold (no figure today) and a wake-up at ss_cold with codes 8/0, to be added as a row. Open.
   * - RS3
     - Levels at the edge of ``function_typical``. The macro bench at tt gives 9.68 % against 10 % (VREF2 541.9 mV, 1.9 mV inside the limit). At tt's best codes 7/8 VREF1 is 269.1 mV and VREF2 538.0 mV, both 10.3 % below 0.3 and 0.6 V. The VREF2 sigma of 0.58 % is 3.1 mV, more than the margin. At ss_cold VREF2 is 499 mV at 8/8 and 421 mV at 0/0.
     - medium
     - Raise VREF2 without extra current. M7A/M7B at 7.4/2 m=3 raised VREF2 by 18 mV and cut its TC in the wide_m7 row of the sizing sweep. Then state the range of both levels for the comparator and the ADC in the datasheet.
     - macro bench at tt (``vref_error_pct``) and the tc bench's 27 C levels at the best codes. Met by 0.3 points.
   * - RS4
     - TRIM1 codes 0 to 2 get a 10-period boost, so VREF_RDY rises on the 17th CLK edge, 488 to 519 us after PD falls, depending on clock phase. The wakeup bench with codes 0/0 gives 508.8 us at tt and at ss_cold, and at tt both outputs have settled 273 us before VREF_RDY. Neither the datasheet nor the architecture's wake-up table says so. No corner or mismatch sample needs these codes (best TRIM1 codes 7 to 8 at tt, 8 at ss_cold, 12 to 13 at ff_hot), so the wake-up row holds.
     - low
     - Give the wake-up time against the code in the datasheet. Or move the TRIM1 range up by raising the M4 base, since codes 0 to 6 go unused, and check the supply at 15/15 again.
     - wakeup bench at tt and ss_cold with codes 0/0, and the datasheet's wake-up table. Open.

Checked without a fault: the supply current at tt with codes 15/15 (21.8 nA on the idle bench); headroom at 1.5 V (ff_hot with 15/15 raises VREF_RDY at 467.8 us with the loop at 263 nA and 146 mV across the header, and at ss_cold M2 keeps 0.92 V and M5 keeps 198 mV at 8/8 and 149 mV at 0/0); the power-down current at ff_hot (0.27 nA, also with VCCD at 1.6 V); start-up at ss_cold (247 mV); line sensitivity at ss_cold and ff_hot (0.19 and 0.15 %/V); and the wake-up at tt (447.8 us, 264 us of margin) and at ss_cold with 15/15 (266 us of margin). The trim range also covers the corners and the mismatch draws. At ff_hot code 15 gives 76 ppm/C against 48 at the best code, and in eight draws the best code is 12 or 13, with code 15 at 80 to 88 ppm/C. At tt seven draws give best codes 7 or 8 at 119 to 124 ppm/C, so the 122 ppm/C floor sets the margin to 150, not the trim step (10 to 13 ppm/C near the best code). tau_VB at ss_cold works out at 83, 79 and 74 us for TRIM1 codes 1, 2 and 3 (C_VB taken as 0.925 pF), so the switch to 8 boost periods at code 3 matches the budget. The handover offset of the first mismatch draw at tt (0.40 % on VREF1, 0.45 % on VREF2) still leaves 268 us of margin, because the core's own modes at tt are now fast. The 0.3 % goal therefore fails no case at tt. At ss_cold it cannot be judged while RS1 stands.

We agree that the wide sizing should not be chosen, though code 0 is not the deciding figure. Its best codes are 10, 13 and 14, so codes below about 5 are never needed and could take a longer boost. What decides it is tau_VB at its best code at ss_cold (74 us against 56 us), with RS1 showing that even 56 us is not enough, and ff_hot's best code at 14 of 15, which leaves no room for the spread of one code seen in the mismatch draws.

Power-down of the whole macro
=============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - PD1
     - ff_hot, PD high: the sequencer's cells leak 6.98 nA, so the macro draws 7.31 nA.
     - high
     - Switched sequencer rail, reset held until it is up, outputs isolated at reset values.
     - ``pd_current``, ``pd_sequencer``, seqpower bench. Met.
