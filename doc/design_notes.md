# Culvet design notes

Each entry is a failure met while designing, with what caused it and what fixed it. Figures come from ngspice runs on the schematic (sky130A, combined models) unless an entry says otherwise.

## VREF1 at zero TC came out near 0.2 V

The first loop, with one wide M4, M6 at L = 10 um and a 1:1 mirror, had its zero-TC point at 0.15 to 0.21 V at tt. In the kit's models the thick device's slope factor (about 1.85) is above the thin one's (about 1.38), so VREF1 rises with the loop current and the threshold gap has to carry more of the PTAT term than the plan assumed. Three changes moved the zero-TC point to 0.283 V: M4 built from narrow, long units (0.42/8) instead of one wide device, M6 as two L = 20 um devices in series (the upper one has body effect and a higher threshold), and a 4:1 ratio between IA and the stack current.

## The kit's `mult` does not scale the current

The sky130 device subcircuits use `mult` only in the mismatch term, so the first boost replica, written with `mult`, ran at one times the core instead of sixteen. Every multiplied group now carries `m` for the current and `mult` with the same value, which gives one mismatch draw of the size that many parallel units would give.

## The replica latched on while disabled

With its mirror gate held at VDD but nothing on its own VREF1 node, the disabled replica found a DC solution with VREF1R at 0.92 V and 3.5 mA through M5R. The replica nodes are now pulled to ground while REN is low.

## The disabled replica leaked about 1 nA

The off mirror devices leak through their drain junctions from the n-well (3 pA a unit at ff, 70 C), and the replica has almost 1,000 units. The replica mirror now sits on a header (VDDR) with its own n-well, so the disabled replica floats and only the header leaks.

## A thin kick device overshot both outputs

A 0.42/4 thin NMOS on the mirror gate drew about 10 uA, and VREF2 reached 1.17 V before the sense could react. The kick now goes through four thick-oxide devices of L = 20 um in series, and a switched leg (M2K) adds stack current during the kick so that VREF1 keeps pace with VREF2.

## loop_ok reported a running loop that was dead

With only the capacitive arming edge on K, a small coupling left K at 0.51 V: too low to switch the kick on, but low enough for loop_ok to read high. The sequencer then raised VREF_RDY with VREF1 at 0.03 V. K is now a latch (a copy of the kicked mirror current holds it high) and its inverter threshold sits near 0.5 V, so any arming edge either kicks or leaves loop_ok low.

## The kick never released at ss_cold

A latch copy of 1/32 of the mirror current was stronger than the VREF1 sense at 0 C, so the kick stayed on with VREF1 at 0.37 V and VREF2 at 0.98 V. The copy is now 1/300 of the mirror current.

## The replica kick never fired

The replica's 16 kick gates hung on the sense node K and held the arming edge to 0.43 V. Each mirror now has a local kick driver (an inverter from KB), so the sense node carries one gate.

## A second operating point with the kick latched

A DC run at tt and 0 C found the kick latched on and the loop at 643 nA, because the latch copy took its source from VDD while the mirror sat below a current-limiting header. The copy now takes its source from the mirror's own rail (VM), and the header (XMHC) caps the loop current, so DC runs from a high-current start converge to the normal point at all three corners.

## VREF2 sat 14 mV low at ss_cold while the replica was off

The PMOS of each join switch had its n-well on the switched rail VDDR, which floats to ground when the replica is off. The drain junction to VREF2 was then forward-biased and drained part of the VREF2 branch current. The join switches now have their n-well on VDD.

## Line sensitivity of 1.1 to 1.7 %/V

The drain of M5 sits at the mirror gate, which follows VDD, and M5 at L = 1 um has enough drain-induced barrier lowering to move IA by a few percent over 1.5 to 1.95 V. The loop passes that to VREF1. A cascode on M5 (XM5C) holds its drain near 0.3 V and brings the line sensitivity to 0.33 to 0.41 %/V. Longer mirror devices were tried first and made it worse. With its gate on VB the cascode tied IA to the slowest node of the loop, and the wake-up at tt went from 417 to 604 us; on VREF2, which the replica drives during the boost, it settles again.

## Supply current of 25.2 nA at the codes that draw most

At TRIM1 = TRIM2 = 15, VREF1 rises by 24 mV and the loop current roughly doubles. The VREF2 branch now runs at half of IA at code 8 (M3 and M7A/M7B at half their former width, same density), which keeps VREF2 where it was and brings the worst case to about 21 nA. The price is a VREF2 node twice as slow when the core runs alone.

## The replica latched into a high-current state at ff_hot

The replica's header was a plain switch. At ff and 70 C the replica's own kick drove it into a second operating point (VREF1R at 0.54 V, its rail sagging to 1.22 V), and joining it pulled the core there too. The replica header is now 32 copies of the core's current-limiting header, which removes that operating point as it does in the core.

## VREF_RDY stayed high through a VDD dip

With PD low, a dip of VDD to 0.9 V for 20 us left VREF1 above the kick threshold, so loop_ok stayed high while VREF2 fell by up to 15 % (ff_hot). A headroom canary now feeds loop_ok: a mirror copy into three stacked diodes needs more supply than the VREF2 branch, and trips at 1.0 to 1.25 V over the corners, well below the 1.5 V minimum and above the point where the outputs droop. loop_ok falls, VREF_RDY clears at once, and the sequencer reruns kick, boost and tail.

## VREF_RDY rose 14 us early at tt

With the cascode on VREF2, the outputs at tt were still 1.1 % from final when VREF_RDY rose after five boost periods. The boost phase is now six periods, so VREF_RDY rises at the 15th CLK edge after PD falls (at most 458 us) and 149 us after both outputs settle at tt.

## d_cosim stopped with a time reversal

In the macro run at ss_cold, ngspice rejected a time step just after PD rose through 1 kohm with a 20 ns edge, after Icarus had already moved on, and the run ended with "time reversal in Icarus Shim VPI". The PD edge of that bench is now 200 ns, which a host driver meets anyway.

## Wake-up at ss_cold misses 1 % (open)

At ss_cold the kick drives VB about 0.3 V above its final value. VB then settles with its own time constant, C_VB n V_T / I_stack, about 1 pF against 0.1 nA of stack current, which is several hundred microseconds and which the replica cannot shorten: the replica is a scaled copy, so its VBR node has the same ratio of capacitance to current. While joined, the outputs follow the replica's VBR, so at VREF_RDY (about 470 us) VREF1 is 4 % and VREF2 2.6 % below final, and both recover over milliseconds. Four attempts are recorded, none of which met the rows at ss_cold: a replica of 32 instead of 16 with a kick leg that triples the stack current during the kick; a kick limited by four thick devices in series; M6 at a quarter of its gate area (two W = 6.6 um, L = 10 um devices); and twice the stack current with a wider M6 (a 2:1 instead of 4:1 ratio of IA to the stack current, which also lowered VREF1 by 6 mV). The analysis says that a 1 % settle within 500 us at ss_cold needs the VB time constant about seven times shorter than the current budget allows, or a kick that leaves VB within a few millivolts of its final value. The rows wakeup and rdy_after_settle therefore stay open at ss_cold; they are met at tt and ff_hot.
