# Culvet datasheet

Culvet gives two references to the sleep domain of a microcontroller on SKY130: VREF1 near 0.27 V for a brown-out comparator and VREF2 near 0.54 V for a low-power ADC. It runs from a 1.5 to 1.95 V analog supply at 10 to 22 nA at 27 C on typical transistors, has a power-down pin and two 4-bit trims, and raises VREF_RDY once both outputs have settled after power-down.

## Design

VREF1 is the gate-source difference of a thick-oxide NMOS (M6) and a group of thin-oxide NMOS (M4) that carry the same current in a self-biased loop with neither amplifier nor resistor. The threshold gap between the two device types falls with temperature and cancels the PTAT term m V_T ln K4 of the thin devices, whose width ratio K4 TRIM1 sets. M4 sits in its own p-well with its body on VREF1. A PMOS mirror copies the loop current IA into two stacked diode-connected NMOS, which give VREF2; TRIM2 sets that mirror's ratio N.

The loop settles slowly, because its current is a few nanoamperes and each output carries 5 pF. A replica of the core at 32 times its width is joined to the outputs during wake-up, so they charge quickly without any change of current density. A kick starts the loop from its zero-current state, with extra mirror legs into VB and VREF2, and releases once both VREF1 and VREF2 are near their final values. A headroom canary and the kick's own state give loop_ok, which tells the sequencer that the loop runs. The sequencer (culvet_seq) counts CLK periods for the kick, the boost with the replica joined and a short tail, registers the trim codes, and raises VREF_RDY from a flip-flop. It runs on VSEQ, a rail that a header in culvet_seqpwr switches from VCCD, so with PD high its cells draw only the header's leakage. Isolation gates on VCCD hold its outputs at their reset values (VREF_RDY, REPLICA_EN and BOOST_EN low, codes 8/8) while PD is high and until VSEQ is back up, and the sequencer leaves reset only then.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.5 to 1.95 V | analog supply |
| VCCD | supply | 1.6 to 1.95 V | sequencer and input levels |
| VSS | ground | 0 V | |
| PD | input | VCCD | power-down, active high |
| CLK | input | VCCD | 32.768 kHz sleep clock |
| TRIM1[3:0] | input | VCCD | VREF1 slope (thin-device width), default 8 |
| TRIM2[3:0] | input | VCCD | VREF2 slope (VREF2 mirror ratio), default 8 |
| VREF1 | output | 250 to 291 mV at codes 8/8 | for 5 pF of cap_mim_m3_1 and a next-stage gate |
| VREF2 | output | 499 to 582 mV at codes 8/8 | for 5 pF of cap_mim_m3_1 and a next-stage gate |
| VREF_RDY | output | VCCD | high once both outputs have settled |

## Operation

With PD high every branch is off, both outputs are held at ground, VREF_RDY is low and the sequencer's rail is off. The power-down current in the table below covers VDD and VCCD together, with the sequencer's cells on transistors. When PD falls, VSEQ is back up within about 30 ns, and the kick charges the outputs to near their final value and releases within 45 us at ss, 0 C and 1.5 V (less at the other corners and at higher supply). After two CLK periods of synchronisation the sequencer starts the replica for a three-period kick phase, joins it to the outputs for eight periods and waits one more before it raises VREF_RDY on the 15th CLK edge after PD falls (at most 458 us). The trim codes are sampled and handed to the analog on the edge that starts the kick phase. TRIM1 codes 0 to 2, where the loop current is least, get a boost of ten periods, so VREF_RDY rises on the 17th edge (at most 519 us). The table under Trim gives the wake-up against the TRIM1 code.

After VREF_RDY, a change of either trim code clears VREF_RDY on the edge that loads the new code and reruns the kick, boost and tail phases, so the outputs move only while VREF_RDY is low. A supply that sits below 0.9 to 1.33 V (depending on the corner and codes), a fast dip of about 0.6 V below the supply that VDD had before it, or a loss of the loop, pulls loop_ok low, which clears VREF_RDY at once, without a clock, and restarts the sequence at the next CLK edge. When VDD falls below 1.5 V, the outputs can move by more than 1 % before VREF_RDY clears. A trim change during the kick phase restarts the kick, so VREF_RDY then comes up to one kick phase later.

The host must keep two rules:
- Hold PD high while VDD and VCCD ramp.
- Keep CLK running from PD falling until VREF_RDY rises. With CLK stopped in between, the replica stays on (about 0.3 uA at tt) and VREF_RDY stays low. After VREF_RDY, CLK may stop.

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss_cold (1.5 V, 0 C, resistors and capacitors high) and ff_hot (1.95 V, 70 C, low), with VCCD at 1.8, 1.6 and 1.95 V; a condition in the table overrides the corner's. Every transistor figure is ngspice with gmin at 1e-15 on the sky130A models. In the Simulated column, "transistors, core extracted" means the whole macro with the core (culvet_core with both trim arrays) taken from its drawn and extracted layout, and the start-up, power-down and replica blocks as schematics with estimated wire loads and junction areas. A row with samples gives the worst sample, and an empty cell is a corner where the row is not judged.

<!-- electrical table, generated by scripts/figures.py -->
Figures from `signoff run signoff/culvet.toml` on commit a65f7a0. The power-down rows cover VDD and VCCD together, with the routed sequencer simulated on the kit's transistor netlists of its cells, not from Liberty.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot | Unit | Simulated |
|---|---|---|---|---|---|---|---|
| VREF1 TC, box method | best TRIM1 code, 1.8 V, 0 to 70 C | at most 150 | 122 | 72.9 | 47 | ppm/C | transistors, core extracted |
| VREF2 TC, box method | best TRIM2 code, 1.8 V, 0 to 70 C | at most 150 | 122 | 70.8 | 47.4 | ppm/C | transistors, core extracted |
| VREF1 line sensitivity | best TRIM1 code, 1.5 to 1.95 V, 27 C | at most 0.5 | 0.175 | 0.189 | 0.148 | %/V | transistors, core extracted |
| VREF1 supply rejection (stretch) | 1 kHz, codes 8/8 | at least 40 | 44.5 | 38 | 61.1 | dB | transistors, core extracted |
| VREF1 sigma/mean before trim | 30 mismatch samples, codes 8/8 | at most 2.5 | 0.48 |  |  | % | transistors, core extracted |
| VREF1 TC after trim, worst of 10 mismatch samples | best TRIM1 code of each sample | at most 150 | 126 |  |  | ppm/C | transistors, core extracted |
| Worst error from 0.3 V and 0.6 V | codes 8/8, after wake-up | at most 10 | 9.67 |  |  | % | transistors, core extracted |
| Worst error from 0.3 V and 0.6 V | codes 8/8, after wake-up | at most 20 | 9.67 | 17.8 | 3.01 | % | transistors, core extracted |
| Supply current | codes 15/15, clock stopped | at most 25 | 21.8 |  |  | nA | transistors, core extracted |
| Power-down current, VDD and VCCD, sequencer included | PD high, CLK stopped | at most 2 |  |  | 0.374 | nA | transistors, core extracted, routed sequencer on the kit's cell netlists |
| Power-down current, VDD and VCCD, sequencer included | PD high, CLK stopped, VDD 1.95 V, VCCD 1.6 V | at most 2 |  |  | 0.343 | nA | transistors, core extracted, routed sequencer on the kit's cell netlists |
| Power-down current of the sequencer and its switch, VCCD | PD high, CLK stopped | at most 1 |  |  | 0.0427 | nA | transistors, core extracted, routed sequencer on the kit's cell netlists |
| Power-down current of the sequencer and its switch, VCCD | PD high, CLK stopped, VCCD 1.6 V | at most 1 |  |  | 0.0255 | nA | transistors, core extracted, routed sequencer on the kit's cell netlists |
| Highest output with PD high | after a wake-up | at most 5 | 0.000172 | 5.1e-05 | 0.000493 | mV | transistors, core extracted |
| VREF1 after a start from zero current | VDD ramped, PD low | at least 200 | 271 | 248 | 291 | mV | transistors, core extracted |
| Wake-up | PD falling to both outputs within 1 % and VREF_RDY | at most 500 | 448 | 702 | 448 | us | transistors, core extracted |
| VREF_RDY after both outputs settle | best codes | at least 0 | 261 | -254 | 332 | us | transistors, core extracted |
| VREF_RDY after both outputs settle, worst of 10 samples | best codes | at least 0 | -68.2 |  |  | us | transistors, core extracted |
| VREF_RDY edges in one wake-up | best codes | at least 1, at most 1 | 1 | 1 | 1 | edges | transistors, core extracted |
| Wake-up | VDD 1.95 V | at most 500 |  | 825 |  | us | transistors, core extracted |
| VREF_RDY rise | VDD 1.5 V, codes 15/15 | at most 505 |  |  | 468 | us | transistors, core extracted |
| VREF_RDY cleared during a 20 us VDD dip to 0.9 V (1 = yes) | PD low, VREF_RDY high | at least 1 | 1 | 1 | 1 | flag | transistors, core extracted |
| VREF_RDY rerun after a trim change (1 = yes) | TRIM1 step after VREF_RDY | at least 1 | 1 | 1 | 1 | flag | transistors, core extracted |
| VSEQ when the sequencer leaves reset, share of VCCD | PD falling | at least 90 | 99.4 | 99.4 | 99.2 | % | transistors, core extracted, routed sequencer on the kit's cell netlists |
| Sequencer outputs off their reset values | until the first kick, and PD high | at most 0 | 0 | 0 | 0 | outputs | transistors, core extracted, routed sequencer on the kit's cell netlists |
| PD falling to REPLICA_EN | CLK from 10 us, 1 ns edges | at most 92 | 81.5 | 81.5 | 81.5 | us | transistors, core extracted, routed sequencer on the kit's cell netlists |
| Largest drop of VSEQ below VCCD | sequencer running | at most 100 | 51.7 | 46.7 | 72.4 | mV | transistors, core extracted, routed sequencer on the kit's cell netlists |
| PD rising to SLEEP rising | CLK running | at most 100 | 7.5 | 10.3 | 6.1 | ns | transistors, core extracted, routed sequencer on the kit's cell netlists |
| Output change, gmin 1e-15 to 1e-17 | codes 8/8 | at most 0.1 | 0.00145 | 0.00989 | 0.000144 | mV | transistors, core extracted |
| Model against transistors, VREF1 | 0 to 70 C, codes the fit did not use | at most 0.5 | 0.152 | 0.0911 | 0.162 | mV | model and transistors, core extracted |
| Sequencer testbench failures | 25 cases | at most 0 | 0 |  |  | failures | model and sequencer, Icarus |
| Unknown sequencer outputs after PD | 32 trials | at most 0 | 0 |  |  | outputs | sequencer, Icarus |
| Sequencer setup slack | slow and fast Liberty, 5 % derate | at least 0 | 4.22 |  |  | ns | routed sequencer, OpenSTA |
| Sequencer hold slack | slow and fast Liberty, 5 % derate | at least 0 | 0.16 |  |  | ns | routed sequencer, OpenSTA |
| Sequencer routing violations | detailed route | at most 0 | 0 |  |  | violations | routed sequencer |
<!-- end of the generated electrical table -->

"No figure" marks a corner where the bench gave no figure. Not met today: the wake-up at ss_cold and at ss, 0 C, 1.95 V, where VREF1 ends the boost about 1 % below final and then follows the core's slow mode, so VREF_RDY rises before VREF1 has settled; the wake-up at ss_cold with codes 0/0, where VREF2 is still 2.8 % above its DC value at the end of the 4 ms run, so the bench gives no figure; two of ten mismatch samples at tt, where VREF_RDY rises 20 and 68 us before VREF2 has settled. The design notes give the causes and the attempts.

## Trim

TRIM1 sets the PTAT slope of VREF1 and TRIM2 that of VREF2; a larger code makes the output higher and more PTAT. TRIM1 switches segments of 1, 2, 4 and 8 thin-device units beside a fixed group of 24, so its range covers K4 from 1 to 1.625 in fine steps around the best codes of the corners, and TRIM2 switches mirror segments of 1, 2, 4 and 8 units beside a fixed 8. The table gives VREF1 against TRIM1 with TRIM2 at 8, and VREF2 against TRIM2 with TRIM1 at the corner's best code, both in mV at 1.8 V and 25 C.

The best code is found as a test program would: every code is read at 0 and 70 C, the three codes whose output changes least between the two are swept from 0 to 70 C in 5 C steps, and the one of them with the least box-method spread is the best code. TRIM1 is searched with TRIM2 at 8, then TRIM2 at the best TRIM1 code.

<!-- trim table, generated by scripts/figures.py -->
| Code | VREF1 tt | VREF1 ss_cold | VREF1 ff_hot | VREF2 tt | VREF2 ss_cold | VREF2 ff_hot |
|---|---|---|---|---|---|---|
| 0 | 251.3 | 232.6 | 273.5 | 486.0 | 449.4 | 555.5 |
| 1 | 254.1 | 235.1 | 276.4 | 494.8 | 458.3 | 564.4 |
| 2 | 256.8 | 237.5 | 279.1 | 502.8 | 466.1 | 572.3 |
| 3 | 259.4 | 239.8 | 281.8 | 509.9 | 473.2 | 579.5 |
| 4 | 261.9 | 242.1 | 284.4 | 516.4 | 479.7 | 586.0 |
| 5 | 264.4 | 244.3 | 286.9 | 522.4 | 485.7 | 592.0 |
| 6 | 266.8 | 246.5 | 289.3 | 527.9 | 491.2 | 597.7 |
| 7 | 269.1 | 248.6 | 291.6 | 533.2 | 496.4 | 602.9 |
| 8 | 271.3 | 250.7 | 293.8 | 538.0 | 501.2 | 607.8 |
| 9 | 273.5 | 252.7 | 296.0 | 542.6 | 505.7 | 612.2 |
| 10 | 275.6 | 254.6 | 298.1 | 546.7 | 510.0 | 616.6 |
| 11 | 277.7 | 256.5 | 300.2 | 550.8 | 514.0 | 620.6 |
| 12 | 279.7 | 258.5 | 302.1 | 554.6 | 517.8 | 624.5 |
| 13 | 281.6 | 260.3 | 304.1 | 558.3 | 521.4 | 628.2 |
| 14 | 283.5 | 262.1 | 305.9 | 561.8 | 524.9 | 631.7 |
| 15 | 285.4 | 263.9 | 307.8 | 565.1 | 528.2 | 635.1 |

Best codes (TRIM1/TRIM2) of the TC search: tt 7/8, ss_cold 8/8, ff_hot 13/8.
<!-- end of the generated trim table -->

The wake-up depends on the TRIM1 code through the loop current. The wakeup bench at fixed codes (extracted core, sign-off run named above) gives:

| Codes | Boost periods | tt: VREF_RDY and both outputs within 1 % | tt: margin of VREF_RDY | ss_cold: VREF_RDY and both outputs within 1 % | ss_cold: margin of VREF_RDY |
|---|---|---|---|---|---|
| 0/0 | 10 | 509 us | 277 us | no figure: VREF2 still 2.8 % high at 4 ms (see the pending list) | |
| best (7/8 at tt, 8/8 at ss_cold) | 8 | 448 us | 261 us | 702 us | -254 us |
| 15/15 | 8 | 448 us | 264 us | 448 us | 256 us |

With codes 0 to 2 VREF_RDY rises on the 17th CLK edge, 488 to 519 us after PD falls. `make wakeup-codes` runs the whole TRIM1 range at tt and ss_cold; it has not been run on this design.

## Curves

![VREF1 and VREF2 against temperature at the best codes of each corner](figures/vref_vs_temperature.png)

![Wake-up at tt, 1.8 V, 27 C, with the sequencer in d_cosim](figures/wakeup_tt.png)

Both tables above and both plots are made by `python3 scripts/figures.py` from the files that the sign-off run named above leaves in build/signoff/culvet (spec/values.csv and the run folders of the tc and wakeup benches).

## Model

model/culvet_model.sv is a timed real-number model of the macro for chip simulations. It gives VREF1 and VREF2 against temperature, VDD and both codes, follows PD, and runs the real sequencer, so VREF_RDY in a chip simulation comes from the same logic as in silicon. Its parameters come from transistor runs at each corner; the row "Model against transistors" above gives its largest VREF1 error at temperatures and codes that its fit did not use. It takes the headroom canary's trip at codes 8/8 only, and its wake-up follows each phase with one level and one time constant, so it reproduces the late VREF_RDY at ss_cold but not the shape of the kick. doc/model.md gives its equations, ports and the records run on it.

## Area

The drawn core with both trim arrays, the kick legs and its level shifters covers 12,155 um2, 114.2 by 106.5 um (the bounding box that layout/culvet_core.tcl prints, drawn on commit c8c18ea, where `signoff run signoff/culvet_core.toml` passes DRC, LVS and the core's TC row), against 10,800 um2 for the core of the reference design. The replica, start-up and power-down blocks, the sequencer's switch and the two 5 pF loads are not drawn. The replica has about 34,200 um2 of gate against the core's 1,069 um2. Taking its layout at about three times its gate area (its devices are large arrays of the core's units), adding the core and two 5 pF MIM loads of 2,500 um2 each, the macro is estimated at about 0.12 mm2, dominated by the replica. This is an estimate, not a drawn figure.

![Drawn core, made by layout/plot_layout.py from the GDS that layout/culvet_core.tcl writes](figures/culvet_core_layout.png)
