# Crossings

CI runs every bench at three corners (tt, ss_cold and ff_hot), which pair slow process with low supply and cold, and fast process with high supply and heat. The specification's ranges also allow the crossings of those extremes, so we run the shortest bench of each block once at each crossing, outside CI, at the best codes of the crossing and at codes 0/0 and 15/15.

These results are from the cells of base commit 7867922 (unchanged on this branch), simulated on the schematic with estimated wire loads and junction areas. They were made on commit 3cd1448 with

```
make rtl
make crossings
```

which wrote build/crossings/results.md (80 runs, 9 with a non-zero exit). Nothing here comes from an extracted layout, and no mismatch sample was run.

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
| power-down | pd | VDD current by leaf and VCCD current with PD high |
| boost and sequencer | idle | wake-up to VREF_RDY, then VDD and VCCD current with CLK stopped |

The wakeup bench, which times the boost against the 1% settling of both outputs, was not run here because it takes several minutes per corner and searches its own codes.

## Results

The best codes depend only on the process, because the search is a DC analysis at 1.8 V: 9/8 at ss (30.3 and 30.8 ppm/C) and 3/9 at ff (73.4 and 60.5 ppm/C). The MIM corner changes no DC figure, so spread, gmin and pd agree exactly between ss_cold and ss_cold_cap_low.

| Corner | Codes | VREF1, VREF2 (spread) | gmin shift | VREF1 at the end of startup | Power-down VDD, VCCD | VREF_RDY | Idle VDD, VCCD |
|---|---|---|---|---|---|---|---|
| ss_cold | 9/8 | 273.2, 545.8 mV | 0.013 mV | 291.8 mV | 0.0038, 0.0026 nA | 498.3 us | 0.75, 0.0023 nA |
| ss_cold | 0/0 | 242.2, 438.5 mV | no figure | 262.1 mV | 0.0036, 0.0010 nA | 498.3 us | 0.24, 0.0008 nA |
| ss_cold | 15/15 | 287.5, 598.0 mV | 0.010 mV | 303.2 mV | 0.0037, 0.0051 nA | 498.3 us | 1.36, 0.0049 nA |
| ss_cold_high | 9/8 | 273.6, 547.1 mV | 0.018 mV | 293.3 mV | 0.080, 0.0085 nA | 467.8 us | 0.78, 0.0082 nA |
| ss_cold_high | 0/0 | 243.4, 441.9 mV | 0.038 mV | 263.1 mV | 0.076, 0.0070 nA | 467.8 us | 0.29, 0.0067 nA |
| ss_cold_high | 15/15 | 287.7, 598.9 mV | 0.013 mV | 305.5 mV | 0.079, 0.011 nA | 467.8 us | 1.37, 0.011 nA |
| ff_hot_low | 3/9 | 278.9, 562.1 mV | 0.0004 mV | 278.9 mV | 0.098, 0.785 nA | 467.8 us | 58.4, 0.785 nA |
| ff_hot_low | 0/0 | 254.7, 450.7 mV | 0.0007 mV | 254.7 mV | 0.098, 0.785 nA | 467.8 us | 27.8, 0.785 nA |
| ff_hot_low | 15/15 | 337.5, 704.9 mV | 0.0001 mV | no figure | 0.098, 0.784 nA | never | no figure |
| ss_cold_cap_low | 9/8 | 273.2, 545.8 mV | 0.013 mV | 287.1 mV | 0.0038, 0.0026 nA | 467.8 us | 0.72, 0.0023 nA |
| ss_cold_cap_low | 0/0 | 242.2, 438.5 mV | no figure | 256.4 mV | 0.0036, 0.0010 nA | 467.8 us | 0.23, 0.0008 nA |
| ss_cold_cap_low | 15/15 | 287.5, 598.0 mV | 0.010 mV | 292.8 mV | 0.0037, 0.0051 nA | 467.8 us | 1.31, 0.0049 nA |
| ff_hot_cap_high | 3/9 | 279.1, 563.0 mV | 0.0005 mV | 279.1 mV | 0.212, 0.048 nA | 467.8 us | 59.0, 0.048 nA |
| ff_hot_cap_high | 0/0 | 254.9, 451.7 mV | 0.0010 mV | 254.8 mV | 0.210, 0.048 nA | 467.8 us | 28.0, 0.048 nA |
| ff_hot_cap_high | 15/15 | 337.7, 706.3 mV | 0.0002 mV | 337.7 mV | 0.211, 0.047 nA | 467.8 us | 260.3, 0.047 nA |

The VREF_RDY times are from the start of the record, with PD falling at 20 us.

## Failures and findings

The headroom canary blocks the wake-up at ff_hot_low with codes 15/15, the case of the design review's finding RV4 ("Review of the first macro"). The startup bench ends with LOOP_OK low and 324 nA from VDD, so it prints no figure, and in the idle bench VREF_RDY never rises. At the best codes and at 0/0 the same crossing wakes up normally. This is a fault of the cells and must be mended there. A project row on idle.rdy_us at ff, 70 C, 1.5 V with codes 15/15 will then hold it.

With VDD at 1.5 V and VCCD at 1.95 V (ff_hot_low) the macro draws 0.78 nA from VCCD, both in power-down and after wake-up, against 0.048 nA with both rails at 1.95 V. This is the PMOS on VCCD gated from the VDD domain of finding RV5, and it is also a fault of the cells.

The gmin bench gives no figure at ss with codes 0/0 (both MIM corners), as at ss_cold with 8/8 in CI: the operating point with gmin at 1e-17 does not converge. The logs show ngspice's gmin and source stepping failing on the nodes of the disabled replica and of the start-up sense (VBR, VREF1R, MIDR, GR, K), which only leakage holds. Where both points converge, the largest shift is 0.038 mV (ss_cold_high, 0/0), within the 0.1 mV of the gmin_independence row.

At ss_cold VREF_RDY rises one clock period later (498.3 us) than at every other crossing, including ss_cold_cap_low, so the high MIM capacitance costs the wake-up one CLK period at the slow corner. It is the last edge of the idle bench's clock, which the bench accepts up to 505 us.

At the ss crossings the startup bench ends 530 us after the VDD dip with VREF1 still 2 to 8 % above the spread bench's operating point at the same codes (291.8 mV against 273.2 mV at ss_cold, 9/8), which is the slow loop mode of finding RV2. The bench only asks for 200 mV, so it passes.

The supply row (at most 25 nA) belongs to tt alone, but signoff sim judges it at every corner that it is asked for. Five of the nine non-zero exits are idle runs at 70 C where that row shows as missed (28 to 260 nA), which is no failure of the specification. The other four are the runs without a figure listed above: gmin with codes 0/0 at the two ss crossings at 1.5 V, and startup and idle at ff_hot_low with codes 15/15.
