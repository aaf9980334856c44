# Culvet

Culvet is an always-on dual-output subthreshold voltage reference for the sleep domain of a microcontroller on SKY130. VREF1 (about 0.28 V) serves a brown-out comparator and VREF2 (about 0.57 V) a low-power ADC. The macro draws 9 to 20 nA from VDD at 27 C, has a power-down pin, two 4-bit trims and a wake-up sequencer that raises VREF_RDY once both outputs have settled.

VREF1 is the gate-source difference of a thick-oxide and a thin-oxide NMOS carrying the same current, in a self-biased loop with neither amplifier nor resistor. The threshold gap between the two devices cancels the PTAT term of the thin device, which is the technique of "A Nano-Watt Dual-Output Subthreshold CMOS Voltage Reference" (Lin, Wang, Lu and Zhan, IEEE Open Journal of Circuits and Systems, 2020, section II). VREF2 is the loop current mirrored into two stacked diode-connected NMOS. A replica of the core at 32 times its width joins the outputs during wake-up, so the 5 pF loads charge fast without changing any current density.

## Block diagram

```
                 VDD                                  VCCD
                  |                                     |
  +---------------+------------ culvet_analog ----------+---------+
  |  culvet_pd: PD level shifter, every branch off, outputs to 0  |
  |  culvet_startup --kick--> culvet_core (M1..M7B, TRIM1, TRIM2) +--> VREF1
  |  (VREF1 sense, headroom canary, loop_ok)                      +--> VREF2
  |  culvet_startup --kick--> culvet_boost (32x replica, joined   |
  |                           to VREF1/VREF2 while BOOST_EN)      |
  +------^-------------^----------------^----------------+--------+
         PD   REPLICA_EN, BOOST_EN    T1Q, T2Q           | LOOP_OK
  +------+-------------+----------------+----------------v--------+
  |  culvet_seq (VCCD): reset synchroniser, kick / boost / tail,  +--> VREF_RDY
  |  trim registers, VREF_RDY flip-flop                           |
  +------^-------------^----------------^-------------------------+
         PD           CLK         TRIM1[3:0], TRIM2[3:0]
```

## Results

Figures come from `signoff run signoff/culvet.toml` on commit 4af70aa, on the schematic with estimated wire loads and junction areas. The core is not drawn yet, so no figure here is from an extracted layout. Corners: tt (1.8 V, 27 C), ss_cold (1.5 V, 0 C), ff_hot (1.95 V, 70 C), with VCCD at 1.8, 1.6 and 1.95 V.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| VREF1 TC, best TRIM1 code | at most 150 ppm/C | 34.1 / 90.4 / 59.1 ppm/C | tt / ss_cold / ff_hot, 1.8 V | schematic |
| VREF2 TC, best TRIM2 code | at most 150 ppm/C | 49.0 / 108.1 / 38.2 ppm/C | tt / ss_cold / ff_hot, 1.8 V | schematic |
| VREF1 sigma/mean before trim, 30 samples | at most 2.5 % | 0.42 % | tt, 27 C | schematic |
| VREF1 line sensitivity, 1.5 to 1.95 V | at most 0.5 %/V | 0.34 / 0.41 / 0.33 %/V | tt / ss_cold / ff_hot, 27 C | schematic |
| Supply current, codes 15/15, clock stopped | at most 25 nA | 20.3 nA | tt, 1.8 V, 27 C | schematic |
| Power-down current | at most 2 nA | 0.56 nA | ff_hot | schematic |
| Wake-up, PD falling to settled and VREF_RDY | at most 500 us | 448 / open / 448 us | tt / ss_cold / ff_hot | schematic |
| VREF_RDY after both outputs settle | at least 0 us | 149 / open / 282 us | tt / ss_cold / ff_hot | schematic |
| VREF_RDY edges after PD falls | exactly 1 | 1 / open / 1 | tt / ss_cold / ff_hot | schematic |
| Error from 0.3 V and 0.6 V, untrimmed | at most 10 % | 4.6 % | tt | schematic |
| Error from 0.3 V and 0.6 V, untrimmed | at most 20 % | 4.6 / 13.2 / 2.8 % | tt / ss_cold / ff_hot | schematic |
| Outputs and VREF_RDY while PD is high | at most 5 mV | 0.035 mV | worst, ff_hot | schematic |
| VREF1 after a start from the zero-current state | at least 200 mV | 286 / 290 / 308 mV | tt / ss_cold / ff_hot | schematic |
| VREF1 TC, stretch | at most 80 ppm/C | 90.4 ppm/C (missed) | ss_cold | schematic |
| VREF1 PSRR at 1 kHz, stretch | at least 40 dB | 53.8 dB | ss_cold (worst) | schematic |
| Model against transistors, logic bench, reset test, flow | see the limits | not built | | |

"open" marks a figure the bench could not give: at ss_cold VREF2 is still 1.2 % below its final value 4 ms after PD falls. The project adds four rows of its own for cases of the design review: the power-down current with VCCD at 1.6 V and VDD at 1.95 V (0.56 nA), VREF_RDY clearing on a VDD dip to 0.9 V and rerunning after a trim change (both met at every corner), and the wake-up margin over 10 mismatch samples at tt, which is open because 3 samples do not settle to their DC value within 4 ms.

Open items, with their reasons, are listed in `signoff/pending`, which CI prints. The main one: at ss_cold the outputs are 3 to 4 % below final when VREF_RDY rises (see the design notes in doc/). The real-number model, the logic bench and flow, the drawn core and the planted faults are not built yet.

## Tools

The project needs `signoff`, the project's sign-off command, installed on the machine (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice 45 with d_cosim and Icarus 13 (both on the machine image), the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and, for the datasheet figures only, matplotlib.

## Commands

Each command installs what it needs on a fresh machine (`make` from Debian, the Python packages from `requirements.txt`), then runs:

```
bash scripts/culvet.sh signoff    # build the sequencer and run signoff on every configuration in signoff/
bash scripts/culvet.sh test       # unit tests of the measurements, the benches' helpers and the sequencer
```

`make crossings` runs the shortest bench of each block (spread, gmin, startup, pd and idle) at the crossings of the specification's ranges, at the best codes of each crossing and at codes 0/0 and 15/15, outside CI and in about ten minutes. The crossings are corners of scripts/crossings.toml, which includes signoff/culvet.toml, and the results go to build/crossings/results.md. The last run is recorded in doc/crossings.md.

`python3 scripts/figures.py` remakes the datasheet figures in doc/figures/ and the trim table of the datasheet from the schematic, in under a minute; it needs matplotlib (`python3 -m pip install matplotlib`).

## Contents

| Path | Content |
|---|---|
| cells/ | hand-written SPICE: culvet_core, culvet_startup, culvet_pd, culvet_boost, culvet_lvlshift, and culvet_analog that wires them |
| rtl/culvet_seq.sv | wake-up sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and command benches, one for each bench of signoff/culvet.toml |
| measure/ | numpy measurements: box-method TC, line sensitivity, settling, edges, trim choice |
| tests/ | pytest cases; tests/cases/ holds the inputs written here |
| signoff/ | culvet.toml, the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes, figures |
