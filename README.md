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

Every figure below comes from the schematic netlists (no layout is drawn yet). The last column names the run that made each figure. The model, the extracted array and the routed logic do not exist yet, so no figure comes from them.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| function_tt: eight DC inputs, error after gain and offset removal | at most 2 LSB | 0.452 LSB | tt, fast | schematic | S |
| dc_error: the same, both ranges | at most 2 LSB | 0.389 to 1.488 LSB (worst at ff_cold and ff_hot, fast) | all five | schematic | S |
| convert_gain: fitted gain against 512/α | within 2 % | 0.133 to 0.542 % | all five, both ranges | schematic | S |
| convert_offset: fitted offset | within 12 LSB | -0.148 to 0.165 LSB | all five, both ranges | schematic | S |
| convert_dout: DOUT against the decisions of its own conversion | 0 errors | 0 | all five, both ranges | schematic | S |
| reference energy a conversion, 16 cycles (printed by convert) | 16 C·VREF², a model row | 78 to 111 C·VREF², mean 94 | tt, both ranges | schematic | S |
| comparator_noise (an estimate from .noise over the integration window) | at most 0.3 LSB rms | 0.133 LSB rms | ss_hot, fast | schematic | S |
| comparator_offset, 30 fixed-seed samples, mean ± 3σ | within 12 LSB | -9.68 to 8.60 LSB | tt, both ranges | schematic | S |
| comparator_delay_fast: 0.5 LSB over 0 to 0.55 V common mode | at most 10 ns | 8.72 ns | ss_cold, fast | schematic | S |
| comparator_delay_low | at most 250 ns | 50.1 ns | ss_cold, low-power | schematic | S |
| driver3_settle: 26 ns after the edge | at most 0.1 LSB | 0.00005 LSB | ss_cold | schematic | S |
| driver3_gap: break-before-make | at least 0 ns | 0.067 ns | ff_cold | schematic | S |
| tgate_settle: five 16 MHz cycles behind 500 Ω | at most 0.25 LSB | 0.154 LSB | ss_cold | schematic | S |
| tgate_droop: eleven 1.6 MHz cycles | at most 0.25 LSB | 0.657 LSB, not met | ff_hot | schematic | S |
| top_plate_parasitic: Cp a side | at most 30 fF | 23.06 fF (worst, ff_cold) | all five | schematic | S, C |
| total power | 100 µW fast, 20 µW low-power | not measured: the routed logic's power report does not exist yet | tt | | S |
| CPU time of the nine-conversion transient | 5 minutes (plan) | 11.0 min fast, 11.9 min low-power | tt | schematic | T |

Runs: S is `signoff run signoff/falsar.toml` of 2026-12-24 (reports in `build/signoff/falsar`), C is `build/runs/cdac_cp_ssc` (22.94 fF at ss_cold, after the operating point of that deck was given a starting state), and T is `build/runs/conv_tt_f1` and `build/runs/conv_tt_f0`.

Rows that are not met, and parts that are not built, are listed with their reasons in `signoff/pending`.

## Blocks

| file | block |
|---|---|
| `cells/tgate.spice` | sampling switch: three-NMOS stack and a PMOS in its own switched well |
| `cells/cdac_array.spice` | both sides of the split DAC, 134 units a side in 16 groups (made by `tools/gen_cdac.py`) |
| `cells/driver3.spice` | three-level bottom-plate driver (VREF, VCM, VSS) with break-before-make interlocks |
| `cells/comparator.spice` | PMOS-input StrongARM, NAND output latch, narrow and wide tail legs |
| `cells/falsar_core.spice` | the analog core: two tgates, the array, 32 drivers, the comparator |
| `rtl/sar_ctrl.sv` | the SAR sequence, driver states, DOUT and DRDY |
| `benches/falsar_harness.spice` | sources, clock, sar_ctrl through d_cosim and kit buffers around the core (made by `tools/gen_harness.py`) |

Transistor sizes start from gm/ID tables that `tools/gmid.py` makes from the kit's models (`make gmid`).

## Use

The tools are those of this machine: ngspice 45 with its Icarus bridge, Icarus Verilog, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. Sign-off needs `signoff`, the project's sign-off command, installed on the machine. Its last line is its verdict, and only SIGNOFF PASS is signed off.

On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make convert` | builds the logic and generated netlists, then converts the eight DC inputs through the whole converter at tt in the fast range and prints each code and error_lsb |
| `make test` | runs the tests of the project's own measurement scripts |

`signoff run signoff/falsar.toml` runs every row at every corner, as CI does (`.ci/run`).
