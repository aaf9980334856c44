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

## Wake-up at ss_cold misses 1 % (open)

At ss_cold the kick drives VB about 0.3 V above its final value, and VB then settles with a time constant near 700 us (2.6 pF against 0.13 nA of stack current), which the replica does not shorten. The joined loop rings with a period near 2 ms, and at VREF_RDY VREF1 is 5 % and VREF2 3 % below final. Three attempts are recorded: a replica of 32 instead of 16 with a kick leg that triples the stack current during the kick; a kick limited by four thick devices in series; and M6 at a quarter of its gate area (two W = 6.6 um, L = 10 um devices), which left the wake-up at ss_cold unchanged and was reverted. The rows wakeup and rdy_after_settle stay open at ss_cold.
