# Crossings

CI runs every bench at three corners (tt, ss_cold and ff_hot), which pair slow process with low supply and cold, and fast process with high supply and heat. The specification's ranges also allow the crossings of those extremes, so we run the shortest bench of each block once at each crossing, outside CI, at the best codes of the crossing and at codes 0/0 and 15/15.

These results come from commit f858b37, with the core simulated from its extracted layout (the crossings configuration includes signoff/culvet.toml and its layout key) and the other blocks from their schematics with estimated wire loads and junction areas. They were made with

```
make rtl layout
make crossings
```

which wrote build/crossings/results.md (80 runs, 13 with a non-zero exit). No mismatch sample was run. An earlier run on the cells of commit 7867922 (before the start-up latch, the phase split and the drawn core) found the RV4 and RV5 faults; the findings below say which of them remain.

## Corners

The crossings are corners of scripts/crossings.toml, which includes signoff/culvet.toml. ss_cold comes from the specification's limits and is run again here for its codes 0/0 and 15/15.

| Corner | Process | VDD | VCCD | Temperature | Resistors and MIM capacitor |
|---|---|---|---|---|---|
| ss_cold | ss | 1.5 V | 1.6 V | 0 C | high |
| ss_cold_high | ss | 1.95 V | 1.6 V | 0 C | high |
| ff_hot_low | ff | 1.5 V | 1.95 V | 70 C | low |
| ss_cold_cap_low | ss | 1.5 V | 1.6 V | 0 C | low |
| ff_hot_cap_high | ff | 1.95 V | 1.95 V | 70 C | high |

Each bench runs at the corner's own VDD, VCCD and temperature (`--at vdd=... --at temp=... --at vccd=...`), so a row's own conditions (for example the supply row's 1.8 V and 27 C) do not apply. The codes reach the plain decks as the parameters trim1 and trim2 and the pd bench as SIGNOFF_TRIM1 and SIGNOFF_TRIM2.

## Benches

| Block | Bench | What it shows |
|---|---|---|
| core and trim | tc | best codes of the corner (search at 1.8 V over 0 to 70 C) |
| core | spread | operating point of both outputs |
| core | gmin | change of the outputs from gmin 1e-15 to 1e-17 |
| start-up | startup | start from the zero-current state and after a VDD dip |
| power-down | pd | VDD current by leaf and VCCD current with PD high, of the analog blocks alone in this run (the bench now adds the sequencer on the kit's cells and its switch) |
| boost and sequencer | idle | wake-up to VREF_RDY, then VDD and VCCD current with CLK stopped |

The wakeup bench, which times the boost against the 1% settling of both outputs, was not run here because it takes several minutes per corner and searches its own codes.

## Results

The best codes depend only on the process, because the search is a DC analysis at 1.8 V: 9/8 at ss (30.4 and 30.9 ppm/C) and 3/9 at ff (73.4 and 60.5 ppm/C). The MIM corner changes no DC figure, so spread and gmin agree exactly between ss_cold and ss_cold_cap_low.

| Corner | Codes | VREF1, VREF2 (spread) | gmin shift | VREF1 at the end of startup | Power-down VDD, VCCD | VREF_RDY | Idle VDD, VCCD |
|---|---|---|---|---|---|---|---|
| ss_cold | 9/8 | 273.2, 545.8 mV | 0.0187 mV | 290.5 mV | no figure | 467.8 us | 0.738, 0.0024 nA |
| ss_cold | 0/0 | 242.2, 438.5 mV | 0.0381 mV | 261.5 mV | no figure | 467.8 us | 0.239, 0.00072 nA |
| ss_cold | 15/15 | 287.5, 598.0 mV | 0.0141 mV | 301.9 mV | no figure | 467.8 us | 1.35, 0.0047 nA |
| ss_cold_high | 9/8 | 273.6, 547.1 mV | 0.0235 mV | 292.1 mV | 0.0916, 0.0035 nA | 467.8 us | 0.795, 0.0034 nA |
| ss_cold_high | 0/0 | 243.4, 441.9 mV | 0.0469 mV | 262.2 mV | 0.0882, 0.0019 nA | 467.8 us | 0.328, 0.0012 nA |
| ss_cold_high | 15/15 | 287.7, 598.9 mV | 0.0175 mV | 304.8 mV | 0.0913, 0.006 nA | 467.8 us | 1.4, 0.0058 nA |
| ff_hot_low | 3/9 | 278.9, 562.0 mV | 0.000228 mV | 278.9 mV | 0.1, 0.074 nA | 467.8 us | 58.3, 0.074 nA |
| ff_hot_low | 0/0 | 254.7, 450.7 mV | 0.000471 mV | 254.7 mV | 0.1, 0.075 nA | 467.8 us | 27.7, 0.075 nA |
| ff_hot_low | 15/15 | 337.4, 704.9 mV | 0.000109 mV | no figure | 0.0998, 0.073 nA | never | no figure |
| ss_cold_cap_low | 9/8 | 273.2, 545.8 mV | 0.0187 mV | 286.3 mV | no figure | 467.8 us | 0.717, 0.0024 nA |
| ss_cold_cap_low | 0/0 | 242.2, 438.5 mV | 0.0381 mV | 256.4 mV | no figure | 467.8 us | 0.255, 0.00013 nA |
| ss_cold_cap_low | 15/15 | 287.5, 598.0 mV | 0.0141 mV | 291.5 mV | no figure | 467.8 us | 1.31, 0.0047 nA |
| ff_hot_cap_high | 3/9 | 279.1, 563.0 mV | 0.000394 mV | 279.1 mV | 0.221, 0.056 nA | 467.8 us | 58.9, 0.056 nA |
| ff_hot_cap_high | 0/0 | 254.9, 451.7 mV | 0.000845 mV | 254.9 mV | 0.22, 0.057 nA | 467.8 us | 28, 0.057 nA |
| ff_hot_cap_high | 15/15 | 337.7, 706.2 mV | 0.000166 mV | 337.7 mV | 0.22, 0.055 nA | 467.8 us | 260, 0.055 nA |

The VREF_RDY times are from the start of the record, with PD falling at 20 us.

## Failures and findings

The headroom canary still blocks the wake-up at ff_hot_low with codes 15/15 (finding RV4 of the design review). The startup bench ends with LOOP_OK low, so it prints no figure, and in the idle bench VREF_RDY never rises. At the best codes and at 0/0 the same crossing wakes up normally. The project row rdy_at_low_vdd_hot holds this case and is open.

The VCCD leak of finding RV5 is gone: with VDD at 1.5 V and VCCD at 1.95 V (ff_hot_low) the macro now draws 0.074 nA from VCCD in power-down, against 0.78 nA in the earlier run.

The pd bench gives no figure at ss_cold and ss_cold_cap_low. At 9/8 the power-down operating point does not converge (gmin and source stepping fail), and at 0/0 and 15/15 the bench's check that the leaves add up to the whole macro fails by 1.5 to 1.9 % on about 4 pA. The power-down rows are taken at ff_hot, where the split agrees, so this affects no row, but the bench is not usable at the slow, cold corner.

The gmin bench now gives a figure at every crossing, at most 0.047 mV (ss_cold_high, 0/0), within the 0.1 mV of the gmin_independence row. The raised operating-point iteration limits made the difference.

At the ss crossings the startup bench ends 530 us after the VDD dip with VREF1 still 5 to 8 % above the spread bench's operating point at the same codes (290.5 mV against 273.2 mV at ss_cold, 9/8), which is the slow loop mode of finding RV2. The bench only asks for 200 mV, so it passes.

The supply row (at most 25 nA) belongs to tt alone, but signoff sim judges it at every corner that it is asked for. Five of the thirteen non-zero exits are idle runs at 70 C where that row shows as missed (28 to 260 nA), which is no failure of the specification. The others are the six pd runs at the ss crossings at 1.5 V and the startup and idle runs at ff_hot_low with codes 15/15 described above.

## Power-down with the sequencer's switch

The sequencer's switch (culvet_seqpwr) came after that run, so its shortest bench, pd, was run again at the four crossings on commit dae5a6f, with host codes 15/15 (the sequencer hands code 8/8 to the analog blocks in reset), using `signoff sim scripts/crossings.toml pd --corner C --samples 0 -j 1` with the crossing's VDD, VCCD and temperature. The routed sequencer is on the kit's cells, the core extracted and the other blocks schematic.

| Crossing | Whole macro | Sequencer and switch | Exit |
|---|---|---|---|
| ss_cold_high | 0.135 nA | 0.0018 nA | 0 |
| ff_hot_low | 0.236 nA | 0.043 nA | 0 |
| ff_hot_cap_high | 0.374 nA | 0.043 nA | 0 |
| ss_cold_cap_low | no figure | no figure | 1 |

At ss_cold_cap_low the leaves still miss the analog blocks' VDD current by 1.6 % on 5.9 pA, as in the run above.
