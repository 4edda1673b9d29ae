# FALSAR

FALSAR is a 10-bit fully differential SAR ADC hard IP for a microcontroller on IHP SG13G2. It samples on the top plates of a split cap_cmim DAC and resolves one bit a clock cycle with capacitor-splitting switching and minus energy. A conversion takes 16 clock cycles, so a 16 MHz clock gives 1 MS/s (fast range, FAST=1) and a 1.6 MHz clock gives 100 kS/s (low-power range, FAST=0).

The analog core is hand-written SPICE on sg13_lv transistors and cap_cmim capacitors. The SAR sequence is SystemVerilog, co-simulated with the core through ngspice's d_cosim and Icarus Verilog.

```
 VIP --[tgate]--+-- TOPP --------------------+
                |   cdac_array (P side)       |      +-------------+
                |   16 groups, bottom plates  +----->| comparator  |--> DECP/DECN
                |   <- driver3 x16            |      | PMOS-input  |      |
 VIN --[tgate]--+-- TOPN --------------------+----->| StrongARM   |      |
                    cdac_array (N side)              +-------------+      v
                    16 groups <- driver3 x16          ^ CLKC, FAST   +-----------+
                                                      +--------------| sar_ctrl  |<-- CLK, RST_N
   VREF, VCM, VSS -> driver3      UP/DN x32, SAMPLE <----------------| (SV)      |--> DOUT[9:0], DRDY
```

## Results

The converter benches simulate the drawn array as extracted (capacitance only) with every other block as schematic transistors, and the block benches simulate the schematic. The source column says which, and the last column names the run that made each figure. The model and the routed logic do not exist yet, so no figure comes from them.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| function_tt: eight DC inputs, error after gain and offset removal | at most 2 LSB | 0.846 LSB | tt, fast | extracted array | S |
| dc_error: the same, both ranges | at most 2 LSB | 0.405 to 0.916 LSB (worst ff_hot, low-power) | all five | extracted array | S |
| convert_gain: fitted gain against 512/α | within 2 % | 0.133 to 0.443 % | all five, both ranges | extracted array | S |
| convert_offset: fitted offset | within 12 LSB | -0.847 to -0.405 LSB | all five, both ranges | extracted array | S |
| convert_dout: DOUT against the decisions of its own conversion | 0 errors | 0 | all five, both ranges | extracted array | S |
| convert_mismatch: the eight inputs with the kit's mismatch, two fixed seeds | at most 2 LSB | 0.725 and 0.846 LSB | tt, fast | extracted array | S |
| reference energy a conversion, mean of the eight inputs (printed by convert) | 16 C·VREF², a model row | 104.2 fast, 108.2 low-power | tt | extracted array | S |
| the same on the schematic array | | 62.7 in either range | tt | schematic | T |
| comparator_noise (an estimate from .noise over the integration window) | at most 0.3 LSB rms | 0.129 LSB rms | ss_hot, fast | schematic | S |
| comparator_offset, worst of 0, 0.25 and 0.5 V common mode, 30 fixed-seed samples, mean ± 3σ | within 12 LSB | -6.27 to 7.20 LSB fast, -4.23 to 4.79 LSB low-power | tt | schematic | S |
| comparator_delay_fast: 0.5 LSB over 0 to 0.55 V common mode | at most 10 ns | 9.48 ns | ss_cold, fast | schematic | S |
| comparator_delay_low | at most 250 ns | 51.4 ns | ss_cold, low-power | schematic | S |
| comparator_kickback: VREF charge a comparison, 64 units at VREF | at most 1.2 C·VREF² | 0.57 to 1.05 C·VREF² | all five, fast | schematic | S |
| comparator_kick_threshold: threshold shift with the sides' groups on different levels | within 0.75 LSB | -0.22 to -0.52 LSB | all five, fast | schematic | S |
| driver3_settle: 26 ns after the edge | at most 0.1 LSB | 0.00005 LSB | ss_cold | schematic | S |
| driver3_gap: break-before-make | at least 0 ns | 0.044 ns | ff_cold | schematic | S |
| driver3_extra_charge: VREF charge of a transition beyond its group's own | at most 6 fC | 4.60 to 4.91 fC | all five | schematic | D |
| tgate_settle: five 16 MHz cycles behind 500 Ω | at most 0.25 LSB | 0.154 LSB | ss_cold | schematic | S |
| tgate_droop: eleven 1.6 MHz cycles | at most 0.25 LSB | 0.657 LSB, not met | ff_hot | schematic | S |
| top_plate_parasitic: Cp a side | at most 30 fF | 36.7 to 37.8 fF, not met | all five | extracted array | S |
| top_plate_balance: P side's Cp less the N side's | within 1.7 fF | -0.81 to 1.11 fF | all five | extracted array | S |
| group_ratio: each group against its nominal units | at most 0.1 units | 0.060 to 0.071 units | all five | extracted array | A |
| half_ratio: each half against 64 units | at most 0.06 units | 0.037 to 0.044 units | all five | extracted array | A |
| DRC and LVS of the drawn array | 0 errors, match | 0 errors, match | | layout | A |
| total power | 100 µW fast, 20 µW low-power | not measured: the routed logic's power report does not exist yet (transistors alone 4.58 µW fast, 0.52 µW low-power) | tt | extracted array | S |
| CPU time of the nine-conversion transient | 5 minutes (plan) | 9.2 to 10.7 min, not met | all five, both ranges | extracted array | S |

Runs: S is `signoff run signoff/falsar.toml -j 7 --out build/signoff_s1` of 2026-12-25, A is `signoff run signoff/cdac_array.toml --out build/signoff_s1_array` of the same tree, D is `build/runs/drv_charge_row`, and T is `build/runs/fin_tt_f1` and `build/runs/fin_tt_f0`. CI repeats S and A in `build/signoff/falsar` and `build/signoff/cdac_array`.

Rows that are not met, and parts that are not built, are listed with their reasons in `signoff/pending`. The reference energy is far above the 16 C·VREF² limit: the scheme itself needs 39.5 on ideal capacitors once the return to track is counted, and the drawn array's bottom-plate wiring and the comparator's kickback add the rest (`doc/design_notes.rst`).

## Blocks

| file | block |
|---|---|
| `cells/tgate.spice` | sampling switch: three-NMOS stack and a PMOS in its own switched well |
| `cells/cdac_array.spice` | both sides of the split DAC, 134 units a side in 16 groups (made by `tools/gen_cdac.py`) |
| `tools/draw_cdac.py` | the drawn array: 268 units in a common-centroid placement inside a ring of dummies tied to VSS, built as `build/gds/cdac_array.gds` |
| `cells/driver3.spice` | three-level bottom-plate driver (VREF, VCM, VSS), 32 devices with break-before-make interlocks |
| `cells/comparator.spice` | PMOS-input StrongARM, NAND output latch, narrow and wide tail legs, tail cut after the decision in the fast range |
| `cells/falsar_core.spice` | the analog core: two tgates, the array, 32 drivers, the comparator and the top-plate balance capacitor |
| `rtl/sar_ctrl.sv` | the SAR sequence, driver states, DOUT and DRDY |
| `benches/falsar_harness.spice` | sources, clock, sar_ctrl through d_cosim and kit buffers around the core (made by `tools/gen_harness.py`) |

Transistor sizes start from gm/ID tables that `tools/gmid.py` makes from the kit's models (`make gmid`).

![drawn array](doc/cdac_array.png)

The drawn array is 132.3 µm by 87.9 µm. The P side takes the outer columns and the N side the centre columns, each column under one TopMetal1 strip, and every bottom plate reaches Metal3 trunks at the sides over Metal2 and Metal3 tracks. The picture is made by `make png`.

## Use

The tools are those of this machine: ngspice 45 with its Icarus bridge, Icarus Verilog, Magic, Netgen and KLayout, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. The array drawing needs gdstk, which comes from PyPI (`pip install gdstk`), and the picture needs the klayout Python module (`$PYTHON_EXE`). Sign-off needs `signoff`, the project's sign-off command, installed on the machine. Its last line is its verdict, and only SIGNOFF PASS is signed off.

On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make convert` | builds the logic and generated netlists, then converts the eight DC inputs through the whole converter at tt in the fast range and prints each code and error_lsb |
| `make test` | runs the tests of the project's own measurement scripts |

`signoff run signoff/falsar.toml` runs every row at every corner, and `signoff run signoff/cdac_array.toml` runs DRC, LVS and the rows of the drawn array, as CI does (`.ci/run`). Longer runs are make targets whose results are recorded in `doc/design_notes.rst`:

| command | what it does |
|---|---|
| `make mismatch` | the eight inputs at tt in the fast range on further mismatch seeds (`MISMATCH_SEEDS`, two samples a seed) |
| `make crossings` | each block's shortest bench at ff with 1.08 V and 85 C and at ss with 1.32 V and -40 C, passives opposite, and the comparator at 45% and 55% clock duty |
