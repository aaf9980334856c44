# Culvet

Culvet is an always-on dual-output subthreshold voltage reference for the sleep domain of a microcontroller on SKY130. VREF1 (about 0.27 V) serves a brown-out comparator and VREF2 (about 0.54 V) a low-power ADC. The macro draws 10 to 22 nA from VDD at 27 C on typical transistors, has a power-down pin, two 4-bit trims and a wake-up sequencer that raises VREF_RDY once both outputs have settled.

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
  +------+-------------+----------------+----------------|--------+
  |  culvet_seqpwr (VCCD): header to VSEQ, rail sense, SLEEP,     +--> VREF_RDY
  |  output isolation at the reset values, CLK receiver           +<-- PD, CLK
  +------+-------------^----------------^----------------|--------+
         | SLEEP, CLKS, VSEQ  outputs   |                |
  +------v-------------+----------------+----------------v--------+
  |  culvet_seq (VSEQ): reset synchroniser, kick / boost / tail,  |
  |  trim registers, VREF_RDY flip-flop                           |
  +--------------------------------^------------------------------+
                         TRIM1[3:0], TRIM2[3:0]
```

## Results

Figures from `signoff run signoff/culvet.toml` on commit a65f7a0, run by .ci/run on a clean clone (SIGNOFF OPEN, 32 of 38 items of the specification check, planted faults 4 of 4; 62 minutes on eight cores), with gmin at 1e-15. Every macro bench simulates the core (culvet_core, with both trim arrays and the kick legs) from its drawn and extracted layout and the start-up, power-down and replica blocks from their schematics. `signoff run signoff/culvet_core.toml` gives SIGNOFF PASS (DRC, LVS, extraction and the core's TC row). The power-down row covers the whole macro with PD high, from VDD and VCCD together, with the routed sequencer on the kit's transistor netlists of its cells, not from Liberty: 0.374 nA at ff_hot (0.343 nA with VCCD at 1.6 V), of which the sequencer and its switch draw 0.043 nA. The datasheet in doc/ has every row at every corner, the trim table and the curves.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| VREF1 TC, best TRIM1 code | at most 150 ppm/C | 122.2 ppm/C | tt |
| VREF2 TC, best TRIM2 code | at most 150 ppm/C | 121.7 ppm/C | tt |
| VREF1 sigma/mean before trim, 30 samples | at most 2.5 % | 0.48 % | tt |
| VREF1 line sensitivity, 1.5 to 1.95 V | at most 0.5 %/V | 0.189 %/V | ss_cold |
| Supply current, codes 15/15, clock stopped | at most 25 nA | 21.8 nA | tt |
| Power-down current, VDD and VCCD, sequencer's cells on transistors | at most 2 nA | 0.374 nA | ff_hot |
| VREF1 TC after trim, 10 mismatch samples | at most 150 ppm/C | 126.2 ppm/C | tt |
| Wake-up, PD falling to settled and VREF_RDY | at most 500 us | 448 us at tt and ff_hot, 702 us at ss_cold | |
| Model against transistors, VREF1, 0 to 70 C | at most 0.5 mV | 0.16 mV | ff_hot |
| Sequencer testbench and reset test | no failure, no unknown output | 0 and 0 | Icarus |
| Sequencer setup and hold slack, routing | at least 0 ns, no violation | 4.2 ns, 0.16 ns, 0 | sky130hd, slow and fast |
| Drawn core alone | | 114.2 by 106.5 um, 12,155 um2 | |

The wake-up still misses at ss_cold, where VREF1 ends the boost about 1 % below final and then follows the core's slow mode; at tt and ff_hot it meets with 261 to 332 us of margin, two of ten mismatch samples at tt raise VREF_RDY 20 and 68 us before VREF2 settles, the kick releases within 48 us of PD falling everywhere, and the headroom canary no longer blocks the wake-up at ff, 70 C and 1.5 V. The design notes in doc/ give the analysis, the sizing sweep and the attempts. Every open item is listed with its reason in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the project's sign-off command, installed on the machine (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice 45 with d_cosim and Icarus 13 (both on the machine image), the sky130A PDK under `$PDK_ROOT`, Magic (which draws the core from the kit's device generators), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (the sequencer's flow), Python 3 with numpy and pytest, and, for the datasheet figures only, matplotlib.

## Commands

Each command installs what it needs on a fresh machine (`make` from Debian, the Python packages from `requirements.txt`), then runs:

```
bash scripts/culvet.sh signoff    # build the sequencer, its routed netlist on the kit's cells and the core's GDS, then run signoff on every configuration in signoff/
bash scripts/culvet.sh test       # unit tests of the measurements, the benches' helpers, the model fit, the flow bench and the sequencer
```

The sign-off of signoff/culvet.toml runs every bench at the three corners, the model bench (transistor sweeps, the fit and the model in Icarus), the logic bench (the sequencer's self-checking testbench around the model and its reset test), the flow bench (the stock OpenROAD flow of the sequencer on sky130hd) and three of the planted faults; the fourth, in the layout, belongs to signoff/culvet_core.toml. Other targets run outside CI:

| Command | What it does |
|---|---|
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges (results in build/crossings/results.md, last run recorded in doc/crossings.md), about ten minutes |
| `make sizing` | candidate sizings of the core on the schematic (scripts/sizing.toml), one table into doc/design_notes.md; one to two hours |
| `make wakeup-codes` | the wake-up against the TRIM1 code at tt and ss_cold (build/wakeup_codes/results.md, recorded in the datasheet), about 15 minutes |
| `make wakeup-mismatch` | ten fixed-seed mismatch samples of the wake-up at ss_cold (recorded in the design notes) |
| `make flow` | the sequencer's flow alone into build/flow/, about 100 s |
| `make seq-cells` | the routed sequencer of `make flow` as a SPICE netlist of the kit's cells (build/seq/), which the pd and seqpower benches simulate; `make signoff` builds it |
| `make -j3 model-params` | refits the model at every corner and rewrites model/culvet_model_params.svh |
| `make model-records` | the 16 by 16 trim table over temperature and 300 random wake-ups at each corner, on the model (recorded in doc/model.md) |
| `python3 scripts/figures.py` | the datasheet's electrical table, trim table and plots from the files of the last whole run in build/signoff/culvet; it needs matplotlib (`python3 -m pip install matplotlib`) |

## Contents

| Path | Content |
|---|---|
| cells/ | hand-written SPICE: culvet_core, culvet_startup, culvet_pd, culvet_boost, culvet_lvlshift, and culvet_analog that wires them; culvet_seqhdr, culvet_iso, culvet_isoh, and culvet_seqpwr that wires them, for the sequencer's switched rail |
| rtl/culvet_seq.sv | wake-up sequencer and its d_cosim wrapper |
| model/ | real-number model of the macro, its committed parameters, the records' testbenches |
| flow/ | OpenROAD flow configuration, constraints and script for the sequencer |
| layout/ | culvet_core.tcl, the Magic script that draws the core, its build rules and the plot script |
| benches/ | ngspice decks and command benches, one for each bench of signoff/culvet.toml, and the sequencer's testbenches in benches/logic/ |
| measure/ | numpy measurements: box-method TC, line sensitivity, settling, edges, trim choice, the model fit |
| tests/ | pytest cases; tests/cases/ holds the inputs written here, tests/faults/ the planted faults |
| signoff/ | culvet.toml (the macro), culvet_core.toml (the drawn core alone), the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes, figures |
