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

`doc/datasheet.rst` is the reference manual, with pins, timing, the full results table and the main curves. The summary below follows it. Converter figures simulate the drawn array as extracted (capacitance only) with every other block as schematic transistors, block benches simulate the schematic, and model figures come from `model/falsar.py` with its parameters from block runs at the same corner. The last column names the run.

| row | limit | figure | source | run |
|---|---|---|---|---|
| dc_error: eight DC inputs after gain and offset removal, both ranges, five corners | at most 2 LSB | 0.389 to 0.599 LSB | extracted array | CI |
| convert_gain, convert_offset, convert_dout | 2 %, 12 LSB, 0 | 0.105 to 0.440 %; -0.148 to 0.121 LSB; 0 | extracted array | CI |
| convert_mismatch: the same with the kit's mismatch, two fixed seeds | at most 2 LSB | 0.645 and 0.492 LSB | extracted array | CI |
| sndr: -1 dBFS slow input, fast range, ss_hot | at least 55 dB (58 stretch) | 60.1 dB at ss_hot | model (ideal sampling) | CI |
| dnl_rms, inl_rms: 1% unit sigma | at most 0.3 LSB | 0.175 to 0.178 and 0.192 to 0.201 LSB | model | CI |
| reference_energy: all 16 cycles, mean over all codes | at most 16 C·VREF² | 62.9 to 72.8 C·VREF², not met (39.5 on ideal capacitors) | model | CI |
| energy_agreement: model against the schematic transistors, eight inputs, fast range | within 20 % | 3.8 to 9.9 % | model and transistors | CI |
| energy_agreement_extracted (stretch): the same on the extracted array, both ranges | within 20 % | 8.3 to 15.8 % | model and transistors | CI |
| model_agreement: codes of the eight inputs, extracted array, both ranges | within 1 LSB | 0 to 2 LSB | model and transistors | CI |
| comparator_noise, an estimate from .noise | at most 0.3 LSB rms | 0.129 LSB rms at ss_hot | schematic | CI |
| comparator_offset, 30 samples, mean ± 3σ | within 12 LSB | -6.27 to 7.19 LSB | schematic | CI |
| core_kick_threshold: threshold shift in the core, drivers held at the three most unbalanced states, both ranges | within ±0.1 LSB | -1.08 to 1.06 LSB, not met | extracted array | CI |
| comparator_done_pulses: DONE pulses an evaluation at ±0.05 and ±0.0005 LSB, both ranges | at most 1 | 1 at every corner, 0 wrong decisions | schematic | CI |
| power_fast, power_low: transistors and routed logic | 100 µW, 20 µW | 62.6 µW at 1 MS/s (58.2 µW logic), 6.44 µW at 100 kS/s (5.95 µW logic) | extracted array and routed logic | CI |
| flow: setup and hold slack, slow and fast, 5% derate; violations | at least 0 ns; 0 | setup 3.633 ns, hold 0.127 ns, 0 violations | routed logic | CI |
| logic bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | RTL in Icarus | CI |
| tgate_droop | at most 0.25 LSB | 0.657 LSB, not met | schematic | CI |
| top_plate_parasitic, top_plate_balance | at most 30 fF a side; sides within 0.5 fF | 29.17 to 29.70 fF; -0.168 to -0.004 fF, with no balance capacitor | extracted array | CI |
| DRC, LVS, group_ratio, half_ratio, top_plate_coupling of the drawn array | 0 errors, match, 0.1 and 0.06 units, 0.1 fF | 0 errors, match, 0.0117 to 0.0145 and 0.0014 to 0.0017 units, 0.0045 to 0.0048 fF | layout | CI |
| LU.b and wide-metal spacing, own script | 0 violations | 0 on the array and on the routed logic | layout | CI |

CI is `.ci/run` on a clean clone of f835bb2 beside a copy of the locked limits, with an empty HOME, started 2026-12-25 23:42 (its reports are `build/signoff/falsar` and `build/signoff/cdac_array` of that clone). Ranges run over the five corners, and over both ranges where the row holds both. The model's wiring share of the reference energy is 13.3 C·VREF² and the drawn array's systematic DNL and INL without mismatch are 0.045 to 0.054 and 0.113 to 0.142 LSB (model bench's energy_bottom_parasitic_cvref2, dnl_systematic_lsb, inl_systematic_lsb in the same run).

Rows that are not met, and parts that are not built, are listed with their reasons in `signoff/pending`. The reference energy is far above the 16 C·VREF² limit: the scheme itself needs 39.5 on ideal capacitors once the return to track is counted, and the drawn array's bottom-plate wiring, the drivers and the comparator's kickback add the rest (`doc/design_notes.rst`).

## Blocks

| file | block |
|---|---|
| `cells/tgate.spice` | sampling switch: three-NMOS stack and a PMOS in its own switched well |
| `cells/cdac_array.spice` | both sides of the split DAC, 134 units a side in 16 groups (made by `tools/gen_cdac.py`) |
| `tools/draw_cdac.py` | the drawn array: two mirrored halves of 134 units, each a common centroid of its own side inside a ring of dummies tied to VSS, built as `build/gds/cdac_array.gds` |
| `cells/driver3.spice` | three-level bottom-plate driver (VREF, VCM, VSS), 32 devices with break-before-make interlocks |
| `cells/comparator.spice` | PMOS-input StrongARM, NAND output latch, narrow and wide tail legs, tail cut after the decision in the fast range |
| `cells/falsar_core.spice` | the analog core: two tgates, the array, 32 drivers and the comparator |
| `rtl/sar_ctrl.sv` | the SAR sequence, driver states, DOUT and DRDY |
| `benches/falsar_harness.spice` | sources, clock, sar_ctrl through d_cosim and kit buffers around the core (made by `tools/gen_harness.py`) |
| `model/falsar.py` | the Python model: switching table, comparisons, charge by step, spectrum and mismatch |
| `model/bench.py` | the command benches convert (block runs, the extracted array's transient and the model's agreement with it), agreement (the same on the schematic array) and model (block runs and the model alone) |
| `tb/` | the logic bench and reset test of sar_ctrl in Icarus, and their runner |
| `flow/` | sar_ctrl through the kit's stock OpenROAD flow, its timing and violation check and its power report |
| `formal/` | the proof that the clock-gated sar_ctrl equals its ungated form |
| `tools/rules.py` | the project's own measure of LU.b and the wide-metal spacing rules |

Transistor sizes start from gm/ID tables that `tools/gmid.py` makes from the kit's models (`make gmid`).

![drawn array](doc/cdac_array.png)

The drawn array is 168.1 µm by 62.1 µm. The P side is drawn left of the comparator's axis and the N side as its mirror image on the right, each half a common centroid of its own 134 units under its own TopMetal1 grid, with its bottom-plate tracks running under its own rows to Metal3 trunks on its outer edge. The picture is made by `make png`.

## Use

The tools are those of this machine: ngspice 45 with its Icarus bridge, Icarus Verilog, Magic, Netgen and KLayout, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. The array drawing needs gdstk and the model needs numpy, both from PyPI, the pictures and the rule script need the klayout Python module (`$PYTHON_EXE`), and the datasheet's curves need matplotlib from PyPI. The logic flow needs OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, OpenROAD and OpenSTA, and `make equiv` needs SymbiYosys. Sign-off needs `signoff`, the project's sign-off command, installed on the machine. Its last line is its verdict, and only SIGNOFF PASS is signed off.

On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make convert` | builds the logic and generated netlists, then runs the block benches, converts the eight DC inputs through the whole converter at tt in the fast range, and prints each code, error_lsb and the model's agreement |
| `make test` | runs the tests of the project's own measurement scripts |

`signoff run signoff/falsar.toml` runs every row at every corner, and `signoff run signoff/cdac_array.toml` runs DRC, LVS and the rows of the drawn array, as CI does (`.ci/run`). Longer runs are make targets whose results are recorded in `doc/design_notes.rst`:

| command | what it does |
|---|---|
| `make mismatch` | the eight inputs at tt in the fast range on further mismatch seeds (`MISMATCH_SEEDS`, two samples a seed) |
| `make flow`, `make power-report` | sar_ctrl through the stock flow, and the logic power at 16 MHz and 1.6 MHz from the routed netlist |
| `make rules` | the own measure of LU.b and the wide-metal spacing on the drawn array and the routed logic |
| `make equiv` | the clock-gated sar_ctrl against its ungated form |
| `make plots CONVERT_RUN=...` | the datasheet's curves from one convert bench run |
| `make timestep-case` | the two convert windows that once stopped on a time step (ff_cold low-power, ff_hot fast), every node saved |
| `make timestep-bounds` | the same two corners, all nine conversions at a step bound of an 8th, a 16th and a 40th of the period |
| `make crossings` | each block's shortest bench at ff with 1.08 V and 85 C and at ss with 1.32 V and -40 C, passives opposite, and the comparator at 45% and 55% clock duty |
