# Culvet design notes

Each entry is a failure met while designing, with what caused it and what fixed it. Figures come from ngspice runs on the schematic (sky130A, combined models) unless an entry says otherwise. Entries up to "Wake-up at ss_cold" were first written with ngspice's default gmin of 1e-12 S; where a conclusion moved with gmin at 1e-15, the entry gives the new figure as well.

## VREF1 at zero TC came out near 0.2 V

The first loop, with one wide M4, M6 at L = 10 um and a 1:1 mirror, had its zero-TC point at 0.15 to 0.21 V at tt. In the kit's models the thick device's slope factor (about 1.85) is above the thin one's (about 1.38), so VREF1 rises with the loop current and the threshold gap has to carry more of the PTAT term than the plan assumed. Three changes moved the zero-TC point to 0.283 V (0.272 V at TRIM1 code 5 with gmin at 1e-15): M4 built from narrow, long units (0.42/8) instead of one wide device, M6 as two L = 20 um devices in series (the upper one has body effect and a higher threshold), and a 4:1 ratio between IA and the stack current.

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

The faster core brought the state back at ss, 0 C, 1.95 V with codes 0/0: KB low, VREF1 0.333 V, VREF2 0.883 V and 776 nA, found by sweeping a source forced on the kick node K. VREF1 sits inside the benches' window there, so no operating-point check caught it. The checks now also hold VREF2 below 0.70 V and the core's supply below 0.4 uA, because with the kick forced on VREF2 runs from 0.62 to 0.96 V and the supply from 0.26 to 1.8 uA, while the live loop stays below 0.65 V and 0.29 uA (ff, 70 C, 1.95 V, codes 15/15). With the release rebuilt (below) the same sweeps find only the normal point, and a transient started from the old latched state leaves it within 7 us.

## VREF2 sat 14 mV low at ss_cold while the replica was off

The PMOS of each join switch had its n-well on the switched rail VDDR, which floats to ground when the replica is off. The drain junction to VREF2 was then forward-biased and drained part of the VREF2 branch current. The join switches now have their n-well on VDD.

## Line sensitivity of 1.1 to 1.7 %/V

The drain of M5 sits at the mirror gate, which follows VDD, and M5 at L = 1 um has enough drain-induced barrier lowering to move IA by a few percent over 1.5 to 1.95 V. The loop passes that to VREF1. A cascode on M5 (XM5C) holds its drain near 0.3 V and brings the line sensitivity to 0.33 to 0.41 %/V (0.17 %/V at ss_cold with gmin at 1e-15). Longer mirror devices were tried first and made it worse. With its gate on VB the cascode tied IA to the slowest node of the loop, and the wake-up at tt went from 417 to 604 us; on VREF2, which the replica drives during the boost, it settles again.

## Supply current of 25.2 nA at the codes that draw most

At TRIM1 = TRIM2 = 15, VREF1 rises by 24 mV and the loop current roughly doubles. The VREF2 branch now runs at half of IA at code 8 (M3 and M7A/M7B at half their former width, same density), which keeps VREF2 where it was and brings the worst case to about 21 nA (19.6 nA in the idle bench at tt with gmin at 1e-15). The price is a VREF2 node twice as slow when the core runs alone.

## The replica latched into a high-current state at ff_hot

The replica's header was a plain switch. At ff and 70 C the replica's own kick drove it into a second operating point (VREF1R at 0.54 V, its rail sagging to 1.22 V), and joining it pulled the core there too. The replica header is now 32 copies of the core's current-limiting header, which removes that operating point as it does in the core.

## VREF_RDY stayed high through a VDD dip

With PD low, a dip of VDD to 0.9 V for 20 us left VREF1 above the kick threshold, so loop_ok stayed high while VREF2 fell by up to 15 % (ff_hot). A headroom canary now feeds loop_ok: a mirror copy into three stacked diodes needs more supply than the VREF2 branch, and trips at 1.0 to 1.25 V over the corners, well below the 1.5 V minimum and above the point where the outputs droop. loop_ok falls, VREF_RDY clears at once, and the sequencer reruns kick, boost and tail.

## VREF_RDY rose 14 us early at tt

With the cascode on VREF2, the outputs at tt were still 1.1 % from final when VREF_RDY rose after five boost periods. The boost phase became six periods, so VREF_RDY rose at the 15th CLK edge after PD falls (at most 458 us). With gmin at 1e-15 this split missed again at tt (see "The tail removed almost nothing").

## d_cosim stopped with a time reversal

In the macro run at ss_cold, ngspice rejected a time step just after PD rose through 1 kohm with a 20 ns edge, after Icarus had already moved on, and the run ended with "time reversal in Icarus Shim VPI". The PD edge of that bench is now 200 ns, which a host driver meets anyway.

## The simulator's gmin biased every figure

ngspice puts 1e-12 S across every junction by default, times m. At ss_cold that carried 13 pA of a stack current of about 125 pA, so M2 and M6 disagreed by 10 %. Every configuration now simulates with gmin at 1e-15, and the gmin bench shows that both outputs move by at most 0.02 mV when gmin falls to 1e-17 (0.003 mV at tt, 0.02 mV at ss_cold, 0.0003 mV at ff_hot). The best codes moved (tt from 7/10 to 5/9, ss_cold from 12/12 to 9/8), VREF1 at tt fell from 282 to 272 mV, and the power-down current at ff_hot fell from 0.56 to 0.21 nA.

## The DC operating point failed at ss_cold with the extracted core

With the drawn core in the macro, the trim search at ss_cold fell back to a transient operating point, which the benches reject. Raising the operating-point iteration limits (itl1 and itl2 at 500) in every configuration let the Newton iterations converge directly, and the gmin bench then also gives a figure at ss_cold, where its second solution at gmin 1e-17 had failed before. Later, with the shielded layout, the first point of a temperature sweep that jumped back from 70 to 0 C fell back again, so the trim search now sweeps up and down in turn and each sweep starts where the last one ended. The wakeup bench's DC point with the replica joined at ss_cold still falls back, and neither 2,000 iterations nor a sweep of VDD from 1.8 V cured it, so that bench gives no figure at ss_cold.

## The tail removed almost nothing

With gmin at 1e-15 the wake-up at tt missed by 500 us: VREF_RDY rose on time at 448 us but the later output settled only at 964 us. The core alone settles with a slow mode of about 0.4 ms at tt and 2 ms at ss_cold, because the 5 pF on VREF1 sits inside the loop, so four tail periods removed only a small part of what the boost left. Joined to the replica, the loop settles much faster, yet it rings: a step of -25 mV on VREF1 at tt with the replica joined comes back with an overshoot at about 300 us. The sequencer now spends its periods where they help. The kick phase is three periods, which also starts the replica one period earlier, the boost eight and the tail one, so VREF_RDY still rises on the 15th CLK edge after PD falls. The wakeup bench now gives 448 us at tt with 102 us of margin after both outputs settle, and 448 us with 275 us of margin at ff_hot.

## Wake-up at ss_cold misses 1 % (open)

At ss_cold the kick drives VB 0.3 V above its final value (0.86 V against 0.55 V), and the replica's own kick does the same to VBR. Both settle with C_VB n V_T / I_stack, which the replica cannot shorten because it is a scaled copy with the same ratio of capacitance to current. While joined, the high VBR makes the replica's M6 sink too much, so VREF1 sits low, and after the handover the core recovers over milliseconds. With the new phase split, VREF_RDY rises at 468 us after the 20 us start with VREF1 4.5 % below final (261 against 273 mV) at the best codes 9/8.

Earlier attempts, all missed at ss_cold: a replica of 32 instead of 16 with a kick leg that triples the stack current during the kick; a kick limited by four thick devices in series; M6 at a quarter of its gate area (two W = 6.6 um, L = 10 um devices); twice the stack current with a wider M6. The attempts since the gmin change are below, each run with the wakeup transient at ss_cold.

1. A replica of 64 (every replica group doubled, today's core). The outputs follow the replica's VBR more closely, so VREF1 is 5 % low at the end of the boost instead of 4 %. Rejected.
2. M6 at a third of its width (W = 2.0 um) with the M4 group re-centred. The zero-TC code is found, but the best-code TC rises to 80 to 120 ppm/C at tt because the narrower M6 curves VREF1 against temperature. Rejected before a wake-up run.
3. M6 at half its width (W = 3.1 um), a stack share of 12/32 instead of 8/32, M4 at 7 units and finer TRIM1 segments (0.42/10 devices, four and two in series for the two lowest bits). The VB time constant at ss_cold falls from 274 to 107 us and VREF1 is 1.45 % low at VREF_RDY with the new phase split, but the best-code TC at tt rises to 100 ppm/C and the VREF1 sigma to 0.80 %. Not adopted.
4. The kick leg (XSWK and its replica copy) removed. VB still overshoots and VREF2 overshoots to 0.86 V at ss_cold. Rejected.

| Figure, ss_cold unless noted | Today's sizing | Attempt 3 |
|---|---|---|
| C_VB, small-signal at 100 kHz | 0.95 pF | 0.47 pF |
| I_stack, best codes | 125 pA | 160 pA |
| VB time constant, C_VB n V_T / I_stack | 274 us | 107 us |
| Joined output mode, 2 ms / (1 + B), estimate | 61 us | 61 us |
| VB error at the end of the boost (440 us) | +17 mV | +9 mV |
| VREF1 error at VREF_RDY | -4.5 % | -1.45 % |
| VREF1 sigma/mean, 20 samples, tt, codes 8/8 | 0.51 % | 0.80 % |
| Supply current at codes 15/15, tt | 19.8 nA | 12.6 nA |
| Gate area, core | 959 um2 | 626 um2 |
| Gate area, replica | 30,563 um2 | 19,900 um2 |

These figures come from the schematic with scratch decks at the benches' conditions (DC operating points, a 100 kHz AC probe on VB, and the wakeup transient with the sequencer in d_cosim). The analysis says that a 1 % settle within 500 us at ss_cold needs either a kick that leaves VB of core and replica within a few millivolts of final or a VB time constant near 50 us, and attempt 3 shows that each halving of the gate area on VB costs TC curvature and matching. The rows wakeup, rdy_after_settle and rdy_glitch_free therefore stay open at ss_cold and at ss, 0 C, 1.95 V.

The wake-up with 10 fixed-seed mismatch samples at ss_cold was run once (`signoff sim signoff/culvet.toml wakeup --corner ss_cold --samples 10`, on commit c3c2b29 with the extracted core before its wiring was shielded). All 10 samples fail as the nominal run does: VREF1 is still about 2 % below its own DC value at the end of the 4 ms record, so the run says nothing yet about the core-to-replica offset at ss_cold.

## Wake-up at ss_cold with the faster core (open)

The chosen sizing brings tau_VB at ss_cold to 56 us at the best codes, and the wake-up meets at tt and ff_hot with 250 to 360 us of margin, but at ss_cold it still misses. Each attempt below was run with the wakeup bench at ss_cold, codes 8/8, on the schematic (`signoff sim signoff/culvet.toml wakeup --corner ss_cold --schematic --samples 0 -j 1 --at trim1=8 --at trim2=8`, which also runs VDD 1.95 V). The handover figures are each output's error from its DC value where BEN falls.

| Attempt | Wake-up, 1.5 / 1.95 V | VREF1 at the handover | VREF2 at the handover | loop_ok |
|---|---|---|---|---|
| 1. Faster core, kick released by the VREF1 sense and a timer on a copy of the mirror current | 1895 / 1024 us | -1.86 / -1.68 % | +3.3 / +0.73 % | 69 / 28 us |
| 2. Timer replaced by a VREF2 sense (XMT) | 964 / 712 us | -0.96 / -1.05 % | -0.98 / -0.30 % | 69 / 28 us |
| 3. A VREF2 kick leg (XM3K, XSWK2, 16 units) and XMT at W/L 30 | 647 / 765 us | -1.04 / -1.13 % | -0.03 / +0.31 % | 45 / 18 us |

In attempt 1 the replica's copy of the timer ran 2.6 times slower than the core's, because its rail sags to 1.28 V and its mirror gate sits 30 mV higher, so the replica was still kicking when the boost began and drove VREF2 to 0.82 V. A MID sense, tried first for attempt 2, released only at the kicked plateau (loop_ok at 129 us), because MID lags VREF2/2 while the diodes are off. With the VREF2 sense the replica releases within 10 us of its enable. Attempt 3 leaves VREF2 at 0.97 of final when the boost starts, and the kick leg cut loop_ok from 69 to 45 us. Enabling the replica at the first CLK edge after PD instead of the kick phase's first edge (a scratch run) left VREF1 and VREF2 at -0.65 and -1.33 % at the handover, no better.

What is left is VREF1. Whatever the kick leaves, VREF1 ends the boost 1.0 to 1.1 % low at 8/8 and about 2 % low at 0/0. It drops below final after the join and then follows a mode far slower than tau_VB: the replica's VBR is still 13 mV high when BEN rises, G sits 2.5 mV above final at the handover (the mirror current about 8 % low), and between 350 and 436 us VREF1 moves only from -1.30 to -1.12 %. So the budget of VB within 2 mV is not enough by itself, because 2 mV on VB is already 0.8 % on VREF1 at ss_cold, and G and the joined loop's slowest mode need budgets of their own. At codes 0/0 VREF2 also stays high, because TRIM2 code 0 leaves 60 pA in the VREF2 branch (a joined mode near 155 us and about 5 ms for the core alone), and a fixed VREF2 trip set for 8/8 releases it about 15 % high there. The rows wakeup, rdy_after_settle, wakeup_slow_high_vdd, rdy_after_settle_slow_high_vdd and rdy_after_settle_codes_0_0 therefore stay open at ss_cold. The next steps are a faster VB and G at ss_cold (more stack and mirror current at the same gate area, paid from the 3 nA left under the supply limit), a narrower TRIM2 with half-weight segments, and a VREF2 trip that follows the TRIM2 code.

The wake-up with fixed-seed mismatch samples at ss_cold was run once with the extracted core (`make wakeup-mismatch`, which runs `signoff sim signoff/culvet.toml wakeup --corner ss_cold --samples 10 -j 3`, on commit 451d2f0). It was stopped for time after 6 of the 10 samples had finished. One sample meets (447.8 us, 61 us of margin) and five miss, with wake-up times of 484 to 2006 us and VREF1 0.84 to 1.62 % low at the handover; the nominal run gives 704 us. So the core-to-replica offset adds to the nominal miss at ss_cold but does not cause it.

## The kick released with VREF2 near 30 %

With the faster core VREF1 reaches its kicked plateau within about 15 us while VREF2, with 5 pF and the VREF2 branch's share of the kick current, charges at about 7 mV/us at ss_cold and 1.5 V. A VREF1 sense made four times stronger released the kick 28 us after PD with VREF2 at 0.13 V, and VREF2 stalled at 0.15 V, because the M5C cascode (gate on VREF2) starves IA once the kick stops. The release now needs VREF2 as well (XMT, gate on VREF2, in series with XMS on node K). At W/L 3 and 12 the VREF2 sense could not pull K down in time (loop_ok at 83 and 76 us), because K carries 100 to 200 fF, mostly the 80 fF arming capacitor, and the stack needs about ten times the latch current for 15 us. W/L 40 at L = 1 um met the deadline, and with the VREF2 kick leg W/L 30 is enough. A wide sense device with its drain on K also lowered the arming level of K (to 0.52 V at ff_hot and 1.5 V with the first wide XMS, so the kick never fired), which is why the sense that sits on K is the narrower one. The replica shares the cell, and its sense works against a latch copy of 32 times the current, so the replica releases VREF2R 14 to 27 % high at codes 0/0. That lifts VREF2 by up to 5 points when the replica joins and is not fixed.

## One mismatch sample settles after VREF_RDY at tt (open)

With the phase split of 3 kick, 8 boost and 1 tail periods, one of the 10 fixed-seed samples at tt settles 13 us after VREF_RDY rises. The offset between core and replica (sigma 0.27 % on VREF1 and 0.5 % on VREF2 at the end of the boost) is handed to the core alone, whose slow mode at tt is about 0.4 ms, and the joined loop still rings when the replica leaves. We tried two other splits that keep VREF_RDY on the 15th edge, each with `signoff sim signoff/culvet.toml wakeup --corner tt --samples 10` on the cells of commit 4bfaa2f:

| Kick, boost, tail periods | Nominal margin | Worst sample margin | Samples that miss |
|---|---|---|---|
| 3, 8, 1 (today) | 100 us | -13 us | 1 |
| 3, 7, 2 | 100 us | -195 us | 8 |
| 2, 9, 1 | 68 us | -25 us | 3 |

A shorter boost leaves the joined loop mid-swing, and a shorter kick joins a replica that has not settled, so the sequencer keeps 3, 8 and 1. A sixteenth period would fit the 500 us budget only with 12 us to spare at the worst clock phase. The row stays open until the core-to-replica offset is smaller, which needs more gate area in both or a tail that is not limited by the core's slow mode.

With the faster core, the sign-off run on commit 06f5bcb (`signoff run signoff/culvet.toml`, extracted core) has two of the ten samples at tt late, by 68 and 20 us, and the other eight keep 258 to 265 us of margin. The late samples hand over with 1.2 % on VREF2 (and 0.6 to 0.7 % on VREF1), which the core's own modes at tt, now about 83 and 188 us, cannot remove in the one-period tail. Their offsets match the handover sigma of 0.40 and 0.58 % from the sizing sweep, so the row needs the VREF2 terms of the mismatch cut (the mirror, M3 and M5 give most of it) without more capacitance on G.

## The canary did not trip in a VDD dip at ss_cold

The macro bench dips VDD from 1.5 to 0.9 V for 20 us after the trim step, and at ss_cold VREF_RDY stays high while VREF1 and VREF2 move by 1.06 % and 1.22 %. Part of that is the wake-up after the trim step, which is still settling at ss_cold when the dip comes. A scratch deck on the macro's netlist of commit a396b7f (core extracted, codes 8/8, starting from the DC point, no sequencer) shows the rest: the outputs move by 1.00 % and 1.16 %, and the canary's Z node never rises during the dip. With VDD at 0.9 V the mirror gate G falls from 0.88 to 0.35 V and the M5 branch runs out of headroom, so IA collapses, and with it the pull-up of Z (XMCP, IA/8 from the same mirror). The canary's own pull-down (XMCM) keeps sinking for about 100 us, because its gate node H1 carries the gates of two 4/4 devices and discharges only through the canary's falling current. Z only rises after VDD returns, and then not above 0.2 V.

We tried the canary diodes and XMCM at 1/1 instead of 4/4, which cuts the H1 capacitance by 16. H1 then falls faster, but the starved pull-up still leaves Z near ground during the dip, and the shorter diodes raise the trip (H3 rises from 1.16 to 1.29 V at ss_cold), which would make the open row at ff, 70 C, 1.5 V worse. Not adopted. A canary that trips here needs a pull-up of Z that does not come from the loop current, at a cost in supply current that has not been budgeted.

With the faster core the canary was rebuilt. A capacitor from VDD to H1 (XCH) alone was not enough, because once XMCM turns off in the dip only the IA/32 pull-up is left, about 12 pA at ss_cold. The canary therefore has a stored-supply dip detector: node M holds the pre-dip supply on a 25 um2 MIM capacitor through a low-threshold diode (XMDC), and a low-threshold PMOS (XMD, 0.42/2) dumps that charge into Z once VDD falls about 0.6 V below M. A standard-threshold diode let M sit 0.25 V below VDD at ss_cold because of XMD's leakage, and a low-threshold XMD at W/L 1 leaked 2.1 nA at ff_hot and tripped statically at 1.95 V, hence the 0.42/2 device and a power-down switch (XMDS) in series. In a scratch run from the live point at ss_cold, loop_ok falls 1.4 us after VDD reaches 0.9 V (11.4 us after the 10 us fall begins), and the macro bench's dip row is met at all three corners on the schematic.

## VREF_RDY never rose at ff, 70 C, VDD 1.5 V

At the codes that draw most the loop carries about 270 nA, the mirror header drops 134 mV, and the headroom canary's three diodes need 1.35 V of the remaining 1.366 V, so loop_ok stays low. Canary diodes of W/L 3 (6/2) move the trip there to 1.39 V but also to 1.05 V at tt, where a 20 us dip to 0.9 V then leaves VREF_RDY high while VREF2 drops 1.5 %. Two diodes of 0.42/20 give 1.38 V and 1.0 V with the same result. The trip follows the loop current, so any diode sizing that frees 1.5 V at ff with 15/15 lowers it at tt as well. The canary was left unchanged then, and the project row rdy_at_low_vdd_hot stayed open.

The dip detector above took over the fast trip, so the canary's own mirror could shrink. XMCA now copies IA/16 (was IA/4) and XMCP IA/32 (was IA/8), which lowers the static trip to 1.33 V at ff_hot with 15/15 and cuts the canary's current at tt with 15/15 from 2.46 to 0.62 nA. The idle bench at ff_hot and 1.5 V gives VREF_RDY at 467.8 us on the schematic. During the kick the canary sees kick-level currents and held loop_ok low for 16 to 38 us after the kick released, so Z is now held low while the kick runs (XMZK, and XMCPS in series with the pull-up).

## loop_ok leaked from VCCD when VDD sat below it

The loop_ok NAND ran on VCCD with PMOS gates driven from VDD-level signals, so with VDD at 1.5 V and VCCD at 1.95 V each PMOS saw 0.45 V of gate drive. The NAND now runs on VDD, and a cross-coupled latch on VCCD with only NMOS gates in the VDD domain takes the result across. A latch alone would hold loop_ok high with VDD gone, so a long-channel VCCD inverter on VDD itself pulls the latch to "not ready" once VDD falls below about 0.5 V. The VCCD current in power-down at ff, 70 C, VDD 1.5 V and VCCD 1.95 V fell from 0.78 to 0.07 nA.

## The sequencer leaked 7 nA in power-down

The power-down row counts the whole macro, but the pd bench read only the VDD current of the analog blocks (0.27 nA at ff_hot). The sequencer stayed powered from VCCD with PD high. On the kit's transistor netlists, held in reset with CLK stopped, the flow's 126 synthesised cells (39 flip-flops) drew 6.98 nA at ff, 70 C and VCCD 1.95 V, and 3.90 nA at 1.6 V, so the macro drew 7.31 nA against 2 nA. The pd bench now simulates the routed sequencer on the kit's cells together with the analog blocks and adds the VDD and VCCD currents.

The sequencer now runs on VSEQ, a rail that culvet_seqpwr switches from VCCD. A high-threshold PMOS header (40/0.35) turns off with PD. A rail sense holds SLEEP, which is the sequencer's reset, high until VSEQ is close to VCCD. Isolation gates on VCCD hold the eleven outputs at their reset values while SLEEP is high: VREF_RDY, REPLICA_EN, BOOST_EN and the low code bits low, and the top bit of each code high, which gives codes 8/8. SLEEP rises with PD, so the outputs are clamped before the rail decays. A two-inverter receiver on VCCD squares up the host's CLK edge before it enters the clock tree on VSEQ. With `signoff sim signoff/culvet.toml pd --corner ff_hot` (core extracted, other blocks and the switch from their schematics, the routed sequencer on the kit's cells), the whole macro draws 0.374 nA with PD high, of which the sequencer and its switch draw 0.043 nA, and 0.343 and 0.026 nA with VCCD at 1.6 V.

The first version of that receiver had a minimum-length PMOS, which is off with CLK low and leaked 50.5 nA at ff_hot. Its devices are now long or high-threshold. Without decoupling, VSEQ fell 120 mV at a CLK edge at tt with the 40 um header, because the clock tree draws its charge within a fraction of a nanosecond, and 2.5 pF still left 96 to 173 mV over the corners. The rail now carries 10 pF of MOS capacitance, which holds no voltage in power-down. The seqpower bench (`signoff sim signoff/culvet.toml seqpower --corner C`, core extracted, the routed sequencer on the kit's cells) gives, at tt, ss_cold and ff_hot, a drop of 52, 47 and 72 mV at a CLK edge, SLEEP releasing the reset 21, 31 and 17 ns after PD falls with VSEQ at 99.2 to 99.5 % of VCCD, the first kick at 81.5 us as in the RTL, and the clamp 6 to 10 ns after PD rises.

## The sequencer's cells kicked half a period early

The first transients of the sequencer's cells on the switched rail raised REPLICA_EN on a falling CLK edge, half a period early, at ss_cold and ff_hot. The run took steps of 6 to 10 ns across the 20 ns CLK edge of the other benches, so the master and slave latches of a flip-flop settled within one step, and the first synchroniser stage took its input on the falling edge. Tighter truncation control (trtol = 1) and Gear integration gave the same result, and a 5 ns step limit had not finished 30 us after four minutes. With 1 ns CLK edges, as from a host's clock buffer, the steps stay short through each edge and the first kick falls on the third rising edge after PD falls at every corner, so the seqpower bench drives CLK that way.

## The trim search paid a new operating point for every point of its sweeps

`bash .ci/run` on a clean clone of commit 6ad628a took 7516 s on this eight-core machine, against CI's 120 minutes, and signoff/culvet.toml ended in SIGNOFF FAIL because ten runs of the tc and wakeup benches stopped at signoff's 30-minute limit for one bench run. Its spec check held 800 minutes of bench runs, about 700 of them in the trim searches of the tc, wakeup and line benches, each then 32 temperature sweeps of 15 points. A single sweep at ss_cold ran 12,772 Newton iterations, with gmin stepping at most of its points.

The cause is ngspice's HSPICE compatibility mode, which the sign-off runs select. In that mode every point of a DC sweep is solved as a new operating point from the junction voltages up, not from the point before: three points 0.001 C apart at ss, 0 C cost 7,669 iterations in that mode and 176 without it. So the search paid 480 fresh operating points, and at ss_cold most of them went through dynamic gmin stepping, which reached 1e-15 S and then failed at the last step to no shunt, and on to true gmin stepping. The replica, off during the search, makes these points hard: with culvet_boost and its start-up removed, the same operating point converged in 64 iterations.

The search now scans every code at 0 and 70 C and at the trim table's 25 C, and sweeps over the whole range only the three codes whose output changes least from 0 to 70 C; the one of them with the least box-method spread wins, as before. In the 50 searches of one array that the 6ad628a sign-off finished with all 16 sweeps (tc, wakeup and line, at the three corners and in the mismatch samples at tt), the code chosen from the sweeps of all 16 codes was always first or second by that change. A two-array search is now 186 points instead of 480, and the tc run at ss_cold took 6 minutes alone (`signoff sim signoff/culvet.toml tc --corner ss_cold --samples 0`), with the same codes 8/8 and 72.9 and 70.8 ppm/C against 73.0 and 70.8 before.

The first run of the new search at ss_cold fell back to ngspice's transient operating point at two of its points, which the bench rejects. The search and the wakeup bench's DC points now set rshunt to 1e15, a shunt of 1 fS from every node to ground, the size of gmin: the dynamic gmin stepping then ends on the step that converged, and the run finished without a fallback. It moved VREF1 by 7 uV at ss, 0 C. Iteration limits of 100 and 50 instead of 500 made some points cheaper but sent others to the transient fallback and one to a wrong state (VREF1 at 318 mV), so the limits stay at 500.

The DC solution itself depends on the solver's path: two paths to the same point at ss, 0 C gave VREF1 values up to 0.22 mV apart at ngspice's default tolerances, about 1 ppm/C on a box-method TC near 73 ppm/C, and enough to swap two neighbouring codes in the scan's order. That is why three codes and not one get the whole sweep.

`bash .ci/run` on a clean clone of commit a65f7a0 then took 3694 s (62 minutes) on eight cores, with 2759 s in the specification check and 769 s in the planted faults, and ended in SIGNOFF OPEN for culvet and SIGNOFF PASS for culvet_core. The TC search of mismatch sample 1 at tt, which had fallen back to the transient operating point before, gave 125.8 ppm/C, and the wakeup bench of that sample 263 us of margin.

## Deep n-well leakage dragged the loop to zero current

The kit's deep n-well to substrate diode leaks about 28 pA at 70 C for a 900 um2 tub (tt). With the M4 tub's diode on VREF1, the wakeup bench's trim search at tt fell into the zero-current state at TRIM1 code 0 and 70 C, and the best-code TC at tt rose from 31 to 54 ppm/C. On VREF2 together with the p-well diode, the operating point would not converge. Magic extracts the tubs as plain capacitance (0.53 pF from VREF1 to VSS for the drawn 4,419 um2 M4 tub), so the extracted core carries their capacitance but not their leakage. The replica's junction diodes are in culvet_boost. The leakage of the core's tubs is not in any simulation and is listed as open.

## The drawn core coupled the supply onto VB

Once drawn, the core and the level shifters inside it lost their estimated wire loads, because the extracted netlist carries the real ones and LVS refuses ideal capacitors. The level shifters of the power-down block and the replica, still schematics, lost them too (1 fF each).


The first drawn core ran the VB trunk over the PMOS mirror's VDD n-well and beside G, giving 41.7 fF from VB to VDD and 21 fF from G to VB in the extracted netlist. VB is a nanoampere node inside the loop, so the VREF1 supply rejection at 1 kHz fell from 56 dB on the schematic to 36.7 dB, and a 20 us dip to 0.9 V at ss_cold moved both outputs by 2.5 %. Each mirror row now has its own n-well, and the tracks are ordered with VSS shields between the supply-following nets and VB and the outputs. VB to VDD is now 2.3 fF and G to VB 1.8 fF, the supply rejection is 43.6 dB, and the dip at ss_cold moves the outputs by 1.06 % and 1.22 %, still just past the 1 % of the project's dip row, which is listed as open.

## The live loop failed its own operating-point check at ss_cold

The wakeup bench at ss, 0 C with codes 0/0 rejected its DC point as the zero-current state, although VREF1 was 234 mV. The faster core draws only 0.76 nA in all there, below the 1 nA floor that the point checks used. The floor is now 0.3 nA, still far above the leakage of the zero state, and VREF1 stays the main test.

## Magic kept a stale GDS after a script error

Magic exits with status 0 after a Tcl error inside its script, so when the redrawn layout script failed on a name clash, make kept the old GDS and DRC and LVS ran on it. The layout rule now deletes the GDS before Magic runs, so a failed script leaves no file and the build stops.

## The model kept the first core's trim weights

After the narrower TRIM1 range landed, the model and its fit still computed K4 from M4 of 16 units with segments of 2, 4, 8 and 16, so every code but 0 would have been fitted against the wrong widths. Both now take M4 of 24 units with segments of 1, 2, 4 and 8 (model/culvet_model.sv and measure/model_fit.py, with the unit test of K4), and the model was refitted at every corner. The planted segment-weight fault now draws XM4T2 with 2 units instead of 4.

## The model bench lost the canary's trip at ss_cold

The model bench bisects the headroom canary's trip between 1.0 and 1.8 V. With the smaller canary the trip at ss_cold fell to about 0.91 V, so the bench stopped with "level stays above 0.8 down to 1.0125 V" and gave no parameters. The bisection now starts at 0.8 V and takes seven steps (3.9 mV).

## Rule misses in the denser core

Packing the blocks side by side broke four rules on the way. The M7 tub band placed straight under the ratio tub broke the deep n-well and n-well spacings (dnwell.2, dnwell.3, nwell.7), so the M6 band now sits between the two tubs and every gap is computed from the well edges for its kind of transition. Gate contacts moved over the top gate track came too close to the p+ tap strip (licon.9) and now keep 0.9 um above it, and the thick-oxide kick units notched their tap strip (hvi.2a) until they got a 1.5 um tap clearance. Every contact column sits exactly 0.14 um from the gate metal1, and on the drain side the script computed 0.1399 um, which silently dropped the drain-side tap straps. The test now allows for rounding, which saved another 92 um2.

## Margins

The binding rows and what limits each. Figures from `signoff run signoff/culvet.toml` on commit 06f5bcb (core extracted, other blocks schematic).

| Row | Limit | Worst figure | Margin | What limits it |
|---|---|---|---|---|
| VREF1 TC | 150 ppm/C | 122.2 ppm/C, tt | 19 % | the curvature floor at typical, which follows the current density of M4 and M6 and so the speed of VB |
| VREF2 TC | 150 ppm/C | 121.7 ppm/C, tt | 19 % | the same curvature, carried through IA |
| VREF1 TC after trim, 10 mismatch samples | 150 ppm/C | 126.2 ppm/C, tt | 16 % | the same floor; the trim step is 10 to 13 ppm/C per code |
| VREF1 sigma/mean | 2.5 % | 0.47 % | 81 % | gate area of M4 and M6, and the mirror |
| VREF1 line sensitivity | 0.5 %/V | 0.189 %/V, ss_cold | 62 % | drain-induced barrier lowering of M5 behind its cascode |
| Supply current at 15/15 | 25 nA | 21.8 nA, tt | 13 % | the stack share of 1.5 that the wake-up needs |
| Output levels at 8/8, tt | 10 % | 9.67 %, tt | 3 % | VREF2 at 542 mV, set by M7 at the density that the stack share leaves |
| Wake-up | 500 us | 448 us at tt and ff_hot, 704 us at ss_cold | missed at ss_cold | VREF1 1 % low at the handover at ss_cold (see the wake-up notes) |
| Power-down current, VDD and VCCD, sequencer included | 2 nA | 0.374 nA, ff_hot (from the pd bench run in the note on the sequencer's leakage) | 81 % | the core's and the replica's off-state leakage; the switched sequencer adds 0.043 nA |
| VREF1 supply rejection (stretch) | 40 dB | 38.0 dB, ss_cold | missed | the drawn core's coupling from VDDM to VB (13 fF) with the faster, denser layout |

## Sequencer flow

The stock flow routes culvet_seq on sky130hd in about 55 s (156 cells in the final netlist, 2,029 um2 at 59 % of a 60 um square core), and `benches/flow.py` takes about 90 s in all. The loads on the sequencer's outputs come from the netlist that signoff writes. Each output drives one isolation gate of culvet_seqpwr, 7.2 fF of gate (10.6 fF for the top bit of each code) and 2 fF of wire, and the isolation gates on VCCD drive the level shifters of core and replica and the 20 fF next-stage load on VREF_RDY. At 32.768 kHz every clocked path has about 20.5 us of setup slack, so the worst setup figure (4.2 ns at the slow library) is the 5 ns bound on loop_ok, which is kept in place of a full false path. The worst hold figure (0.16 ns at the fast library) is a removal check from PD.

### loop_ok left an unconstrained endpoint

With only set_max_delay and a hold false path on loop_ok, check_setup still reported the port without an input delay and the first synchroniser stage as unconstrained, and the bench refuses any such warning. loop_ok now has an input delay of 0 against CLK, which the max-delay bound overrides.

### Unused outputs looked like missing parasitics

The SPEF has no net for the tree's dummy loads or for the unused LO output of a tie cell, so report_parasitic_annotation lists them as unannotated drivers. The bench now counts only unannotated drivers of nets with a load; without the SPEF the same count is 156.

### The rows saw no figure

The bench first printed flow_setup_slack_ns and its siblings, and signoff found no value for flow.setup_slack_ns: it reads the figure's name after the bench name. The bench now prints setup_slack_ns, hold_slack_ns and route_violations.

## Sequencer bench and reset test

The reset test first reported VREF_RDY high just after PD in one random trial. The trial had deposited a one into the VREF_RDY flop while loop_ok was already low, and a Verilog flop clears on the rising edge of its clear, which had come before the deposit. A real flop with its clear asserted cannot hold a one. The reset test now deposits the random states with PD low and loop_ok high and drives the trial's inputs afterwards, so a clear that they assert reaches the flops as an edge.

## Real-number model

### The model's codes stayed unknown

The first model testbench declared PD as 1 from time zero. The sequencer's flip-flops have no initial value and reset on a PD edge, so the registered codes and VREF_RDY stayed unknown and the bench found no point with its codes loaded. Every model testbench now raises PD at 10 ns, and doc/model.md asks the same of any other testbench.

### The model bench took 6 minutes at tt

The first model bench swept the canary trip with a DC supply sweep in 20 mV steps at codes 8/8 and 15/15. In ngspice's HSPICE-compatible mode, which the sign-off runs use, each supply step took about 3 s at tt against about 0.3 s for a temperature step, and the two sweeps took 4 of the 6 minutes. The trip is now bisected with six operating points at codes 8/8, and the line terms take the two ends of the supply range.

### Temperature sweeps at 1.5 V were 20 to 50 times slower at ss_cold

At ss_cold the temperature sweeps of the extracted macro at the corner supply of 1.5 V took 25 to 50 s each, against about 1.2 s at 1.8 V, and one fell back to a transient operating point. The model bench now sweeps temperature at 1.8 V, as the TC searches do, and takes the supply dependence from the line points.

<!-- generated by `make sizing` (scripts/sizing.py): begin -->
## Core sizing sweep

Figures from `make sizing` (scripts/sizing.py, candidates in scripts/sizing.toml) on commit 3a9d7bb, where a candidate based on the tree takes the working tree's cells of that run. Each candidate is a copy of the core and its replica (32 times the core, group by group) run with `signoff sim signoff/culvet.toml BENCH --schematic` on the schematic. TC and the best codes come from the tc bench (box method, 0 to 70 C, 1.8 V), and VREF1 and VREF2 from its 27 C point at tt. The VB figures come from a scratch deck of the macro at ss, 0 C, VDD 1.5 V (operating point, then a 100 kHz current into VB or G), at ss_cold's best codes and at TRIM1 code 0 with TRIM2 at its best code. I_stack is the current of M2 into VB, C_VB and C_G are the imaginary part of the admittance over 2 pi f, and tau_VB = C_VB n VT / I_stack with n = 1.5 and VT at 0 C (23.5 mV). tau_G is C_G n VT / IA alike, with IA the current of M1. The supply current is the idle bench's at tt, 1.8 V, 27 C, codes 15/15. The spread is sigma/mean over the spread bench's 10 fixed-seed mismatch samples at tt, codes 8/8. The gate area sums W L m over the kit devices of culvet_core. The last column holds the TC rows (at most 150 ppm/C, both outputs, every corner) and the supply row (at most 25 nA).

| Candidate | Sizing | VREF1 / VREF2 at tt (mV) | Best codes tt / ss_cold / ff_hot | VREF1 TC tt / ss_cold / ff_hot (ppm/C) | VREF2 TC tt / ss_cold / ff_hot (ppm/C) | I_stack, best / code 0 (pA) | C_VB, best / code 0 (pF) | tau_VB, best / code 0 (us) | C_G (pF) / tau_G (us), best codes | Supply, 15/15 (nA) | Sigma/mean VREF1 / VREF2 (%) | Gate area (um2) | TC rows, supply row | Wrong DC states |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first | first core: M2 8 units against M1's 32, M5 and M5C 3/1 m=12, M6 6.2/20 m=2, M4 0.42/8 on a base of 16 with segments 2/4/8/16, M7 3/1 m=6 | 271.9 / 547.9 | 5/9 / 9/8 / 3/9 | 31 / 30 / 73 | 20 / 31 / 61 | 125 / 47 | 0.93 / 0.91 | 262 / 679 | 0.39 / 28 | 19.7 | 0.43 / 0.56 | 959 | met, met | none |
| plan | M2 48 units against M1's 32, M5 and M5C 7.4/1 m=6, M6 8.8/14 m=2, M4 0.42/8 on a base of 24 with segments 1/2/4/8, M7 7.4/1 m=3 | 269.1 / 538.0 | 7/8 / 8/8 / 13/8 | 122 / 73 / 48 | 122 / 71 / 47 | 582 / 367 | 0.93 / 0.92 | 56 / 88 | 0.55 / 51 | 23.6 | 0.40 / 0.58 | 1037 | met, met | none |
| mirror | plan with the mirror unit at 2/4 (M1, M2, M3 and the TRIM2 segments) and M7A/M7B at 14.8/2 | 269.0 / 516.8 | 7/15 / n/a/n/a / 14/15 | 125 / n/a / 48 | 306 / n/a / 201 | n/a / n/a | n/a / n/a | n/a / n/a | n/a / n/a | 26.6 | 0.33 / 0.41 | 1788 | n/a, missed | 4 (see below) |
| sink | plan with M5 at 14.8/2 m=6 and M7A/M7B at 14.8/2 | 280.9 / 561.1 | 5/8 / 3/8 / 2/9 | 99 / 140 / 96 | 104 / 138 / 83 | 1217 / 985 | 0.96 / 0.95 | 28 / 34 | 0.55 / 24 | 67.7 | 0.35 / 0.42 | 1304 | met, missed | 3 (see below) |
| stack | plan with M6 at 12.3/14 m=2 and M4 on a base of 38 with segments 2/4/8/16, 1.4 and 1.7 times the area at the same balance | 261.6 / 522.9 | 3/8 / 6/9 / 8/8 | 102 / 50 / 89 | 101 / 45 / 89 | 590 / 390 | 1.35 / 1.34 | 81 / 121 | 0.55 / 50 | 28.4 | 0.35 / 0.58 | 1331 | met, missed | 1 (see below) |
| combo | stack, sink and mirror together | 271.8 / 543.1 | 1/8 / 0/9 / n/a/n/a | 135 / 115 / n/a | 141 / 101 / n/a | latched / latched | latched / latched | latched / latched | latched | 92.5 | 0.25 / 0.27 | 2215 | n/a, missed | 6 (see below) |
| wide | stack with M4 on a base of 25, so that code 15 sits as far above the best code at tt as in the plan | 263.1 / 526.0 | 10/8 / 13/8 / 14/8 | 101 / 41 / 88 | 101 / 41 / 89 | 608 / 219 | 1.27 / 1.24 | 74 / 201 | 0.54 / 47 | 17.4 | 0.37 / 0.61 | 1287 | met, met | none |
| wide_m7 | wide with M7A/M7B at 7.4/2 m=3, twice the area at twice the density | 263.2 / 544.1 | 10/11 / 13/11 / 14/11 | 100 / 41 / 88 | 82 / 31 / 76 | 612 / 220 | 1.27 / 1.24 | 73 / 200 | 0.54 / 47 | 17.5 | 0.37 / 0.57 | 1331 | met, met | none |
| wide_mirror | wide with the mirror unit at 2/4 (M1, M2, M3 and the TRIM2 segments) | 263.2 / 526.2 | 10/8 / n/a/n/a / 14/8 | 100 / n/a / 89 | 99 / n/a / 91 | n/a / n/a | n/a / n/a | n/a / n/a | n/a / n/a | 18.1 | 0.30 / 0.44 | 1905 | n/a, met | 1 (see below) |
| wide_mirror_m7 | wide_mirror with M7A/M7B at 7.4/2 m=3 | n/a / n/a | n/a/n/a / n/a/n/a / n/a/n/a | n/a / n/a / n/a | n/a / n/a / n/a | n/a / n/a | n/a / n/a | n/a / n/a | n/a / n/a | 18.2 | 0.30 / 0.41 | 1949 | n/a, met | 3 (see below) |
| full | wide_mirror_m7 with M5 at 7.4/2 m=6, twice the area at half the W/L, which holds IA against the lower threshold at L = 2 | 255.2 / 510.5 | 8/8 / 12/8 / 10/8 | 94 / 38 / 125 | 94 / 36 / 124 | 516 / 204 | 1.29 / 1.27 | 88 / 219 | 1.65 / 171 | 16.1 | 0.30 / 0.37 | 1994 | met, met | none |

DC runs that left the live operating point (kick-latched: VREF2 above 0.7 V, with 0.3 to 1 uA of supply current; dead: under 0.1 nA, or VREF2 below 0.3 V). A latched sweep point spoils that code's TC, and a latched probe point gives no VB figures.

- mirror: tc_ss_cold: the trim search fell back to a transient operating point, no figures; tc_tt sweeps: dead in TRIM2 codes 0, 1; tc_ss_cold sweeps: dead in TRIM2 code 3, latched in TRIM1 codes 6, 7, 12, latched in TRIM2 codes 0, 5, 12; tc_ff_hot sweeps: dead in TRIM2 code 0
- sink: tc_tt sweeps: dead in TRIM2 codes 0, 1; tc_ss_cold sweeps: dead in TRIM2 codes 0, 1; tc_ff_hot sweeps: dead in TRIM2 codes 0, 1, latched in TRIM1 codes 14, 15
- stack: tc_ss_cold sweeps: latched in TRIM1 code 0
- combo: tc_ff_hot: stopped before the end, no figures; tc_tt sweeps: dead in TRIM2 codes 0, 1; tc_ss_cold sweeps: dead in TRIM2 codes 0, 1, latched in TRIM1 codes 1, 6, 8, 9, 10, 11, 12, latched in TRIM2 code 12; tc_ff_hot sweeps: latched in TRIM1 code 15; VB probe at best codes: latched (VREF2 817 mV, 308 nA); VB probe at TRIM1 code 0: latched (VREF2 817 mV, 308 nA)
- wide_mirror: tc_ss_cold: the trim search fell back to a transient operating point, no figures
- wide_mirror_m7: tc_ff_hot: stopped before the end, no figures; tc_ss_cold: stopped before the end, no figures; tc_tt: stopped before the end, no figures
<!-- generated by `make sizing` (scripts/sizing.py): end -->

## The chosen sizing

We build "plan". It is the only candidate that keeps the VB time constant at ss_cold near 56 us at the best code and under the 90 us budget at code 0 (88 us), and it meets every TC and supply row of the specification on the schematic, with a TC floor of 122 ppm/C at typical (19 % margin) and 23.6 nA at 15/15 before the smaller canary (21.8 nA after it). "wide" gives the better TC (101 ppm/C at typical) and supply (17.4 nA), but 74 us at the best code and 201 us at code 0, and the wake-up at ss_cold is the row that still fails, so speed wins. The lowest TRIM1 codes 0 to 2 get a boost of ten periods instead of eight.

The handover goal of 0.3 % sigma is missed (0.40 % on VREF1, 0.58 % on VREF2). To find where the mismatch comes from, each group's mult was set very high on the plan in turn (10 samples each, so the figures are rough). The contributions to the sigma of VREF1 and VREF2 are, in mV: M1 0.53 and 2.50, M2 0.31 and 0.62, M3 with its segments 0.01 and 1.82, M4 0.66 and 1.32, M6 0.63 and 1.27, M5 0.33 and 1.54, M7 0.01 and 1.02, and M5C nothing. The mirror is the largest single term on VREF2, but a mirror unit of 2/4 triples the capacitance on G (tau_G from 47 to 171 us in "full") and leaves the start-up's one-unit copies of the mirror current behind, so it is not taken. What limits the choice is the TC floor against tau_VB: both follow the current density of M4 and M6, so more area at the same current buys TC and matching and costs exactly the speed that ss_cold needs.

| Figure | First core | Chosen sizing |
|---|---|---|
| C_VB, small-signal at 100 kHz, ss_cold, best code / TRIM1 code 0 | 0.93 / 0.91 pF | 0.93 / 0.92 pF |
| I_stack, ss_cold, best code / TRIM1 code 0 | 125 / 47 pA | 582 / 367 pA |
| tau_VB, ss_cold, best code / TRIM1 code 0 | 262 / 679 us | 56 / 88 us |
| VB error at the end of the boost, ss_cold, best codes | +17 mV | +2.9 mV (VREF1 -1.03 %) |
| Handover sigma/mean, VREF1 / VREF2, 10 samples at tt | 0.43 / 0.56 % | 0.40 / 0.58 % |
| Supply current at 15/15, tt | 19.7 nA | 21.8 nA |
| Gate area, core / replica | 959 / 30,563 um2 | 1,069 / 34,208 um2, with the VREF2 kick leg |
| Drawn core | 149 by 225 um, 33,381 um2 | 114.2 by 106.5 um, 12,155 um2 |

The first five rows and the first core's supply come from the sweep table above (schematic). The VB error comes from the wakeup bench's vb_handover_mv (the first core's from the scratch transient in "Wake-up at ss_cold misses 1 %"), and the chosen sizing's VB error and supply from the wakeup and idle benches of the sign-off run on commit 06f5bcb (extracted core). The replica is not drawn, so only its gate area is given.

A lower gate length at the same W/L was tried on M5 and M7 (14.8/2 in "sink" and "mirror"). The thin device's threshold is lower at L = 2, so VREF2 fell by about 20 mV, TRIM2 ran out of range, IA doubled with M5 (67.7 nA at 15/15) and a dead state with VREF2 near 0.05 V appeared at TRIM2 codes 0 and 1. That state passed the benches' operating-point checks, so they now also hold VREF2 above 0.3 V.
