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
