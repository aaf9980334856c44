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
     - startup bench (VDD ramp and dip with PD low, all corners met), macro bench with the project row ``rdy_clear_on_vdd_dip`` (met at all corners), RTL unit test (loop_ok falling in every phase).
   * - DR7
     - A clock stopped during wake-up holds the boost on at about 28 times the supply limit.
     - medium
     - No fix in hardware; the datasheet requires CLK from PD falling until VREF_RDY.
     - RTL unit test stops the clock in each phase and checks that VREF_RDY stays low; idle bench stops the clock only after VREF_RDY.
   * - DR8
     - A trim change after VREF_RDY moves the outputs by up to 1.8 % under a high VREF_RDY, through intermediate codes.
     - medium
     - Both codes are registered and handed over on one clock edge; a change clears VREF_RDY and reruns kick, boost and tail.
     - macro bench with the project row ``rdy_rerun_on_trim`` (met at all corners) and RTL unit test.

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
