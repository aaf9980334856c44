# Culvet

Culvet is an always-on dual-output subthreshold voltage reference for the sleep domain of a microcontroller on SKY130. VREF1 (about 0.29 V) serves a brown-out comparator and VREF2 (about 0.57 V) a low-power ADC. The macro draws 9 to 20 nA from VDD at 27 C, has a power-down pin, two 4-bit trims and a wake-up sequencer that raises VREF_RDY once both outputs have settled.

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

Figures come from the sign-off run of the schematic (`signoff run signoff/culvet.toml`) on the commit that carries this table, with estimated wire loads and junction areas; the core is not drawn yet, so nothing here is extracted. The figure column is the worst over tt, ss_cold and ff_hot unless the row names one corner.

RESULTS_TABLE

Open items, with their reasons, are listed in `signoff/pending`, which CI prints. The main one: at ss_cold the outputs are 3 to 4 % below final when VREF_RDY rises (see doc/design_notes.md). The real-number model, the logic bench and flow, the drawn core and the planted faults are not built yet.

## Tools

The project needs `signoff`, the project's sign-off command, installed on the machine (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice 45 with d_cosim and Icarus 13 (both on the machine image), the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and, for the datasheet figures only, matplotlib.

## Commands

Each command installs what it needs on a fresh machine (`make` from Debian, the Python packages from `requirements.txt`), then runs:

```
bash scripts/culvet.sh signoff    # build the sequencer and run signoff on every configuration in signoff/
bash scripts/culvet.sh test       # unit tests of the measurements, the benches' helpers and the sequencer
```

`python3 scripts/figures.py` remakes the datasheet figures in doc/figures/ from the schematic (about 3 minutes).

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
