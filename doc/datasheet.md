# Culvet datasheet

Culvet gives two references to the sleep domain of a microcontroller: VREF1 near 0.29 V for a brown-out comparator and VREF2 near 0.57 V for a low-power ADC. It runs from a 1.5 to 1.95 V analog supply at 9 to 20 nA, with a wake-up sequencer on the 1.6 to 1.95 V digital supply of the host. Every figure on this page comes from ngspice on the schematic (sky130A, estimated wire loads); the core is not drawn yet.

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
| VREF1 | output | about 0.29 V | for 5 pF of cap_mim_m3_1 and a next-stage gate |
| VREF2 | output | about 0.57 V | for 5 pF of cap_mim_m3_1 and a next-stage gate |
| VREF_RDY | output | VCCD | high once both outputs have settled |

## Operation

With PD high every branch is off, both outputs are held at ground and VREF_RDY is low. When PD falls, the kick charges the outputs to near their final value within about 60 us, the sequencer starts the replica after two CLK periods of synchronisation, joins it to the outputs for six periods and waits four more before it raises VREF_RDY, at most 15 periods (458 us) after PD falls. The trim codes are sampled and handed to the analog on the edge that starts the kick phase.

After VREF_RDY, a change of either trim code clears VREF_RDY on the edge that loads the new code and reruns the kick, boost and tail phases, so the outputs move only while VREF_RDY is low. A supply dip that takes VDD below 1.0 to 1.25 V (depending on the corner), or a loss of the loop, pulls loop_ok low, which clears VREF_RDY at once, without a clock, and restarts the sequence at the next CLK edge.

The host must keep two rules:
- Hold PD high while VDD and VCCD ramp.
- Keep CLK running from PD falling until VREF_RDY rises. With CLK stopped in between, the replica stays on (about 0.3 uA at tt) and VREF_RDY stays low. After VREF_RDY, CLK may stop.

## Electrical characteristics

ELECTRICAL_TABLE

## Trim

TRIM1 sets the PTAT slope of VREF1 and TRIM2 that of VREF2; a larger code makes the output higher and more PTAT. The best codes found by the temperature sweeps of the sign-off run were 7/9 at tt, 12/11 at ss_cold and 5/8 at ff_hot. The table gives both outputs and the supply current at tt, 1.8 V and 27 C, one array stepped with the other at 8.

TRIM_TABLE

## Curves

![VREF1 and VREF2 against temperature at tt, codes 8/8](figures/vref_vs_temperature.png)

![Wake-up at tt, 1.8 V, 27 C, with the sequencer in d_cosim](figures/wakeup_tt.png)

Both plots were made by `scripts/figures.py` from the schematic.

## Area

The core has not been laid out yet, so no area is reported; the layout is an open item in `signoff/pending`.
