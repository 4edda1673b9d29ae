FALSAR datasheet
================

FALSAR is a 10-bit fully differential successive-approximation ADC for a microcontroller on IHP
SG13G2. The input is sampled on the top plates of a split cap_cmim DAC, and one bit is resolved
a clock cycle with capacitor-splitting switching with minus energy. Each side of the DAC holds
two halves of 64 unit capacitors in binary groups, and each of the 32 groups has its own
three-level driver (VREF, VCM, VSS). A PMOS-input StrongARM comparator decides, and a
SystemVerilog sequencer (sar_ctrl) registers the decisions and drives the groups. A conversion
takes 16 clock cycles, so a 16 MHz clock gives 1 MS/s (fast range) and a 1.6 MHz clock gives
100 kS/s (low-power range).

Every analog block is hand-written SPICE on sg13_lv transistors and the kit's cap_cmim. The DAC
array is drawn as two mirrored halves, each a common centroid of its own side inside a ring of
dummies, and its extracted netlist
(capacitance only) is simulated in every converter figure below. sar_ctrl is routed through the
kit's stock OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - core and logic supply
   * - VREF
     - input
     - 1.0 V
     - reference, drawn only by the drivers' pull-ups
   * - VCM
     - input
     - 0.5 V
     - mid level of the drivers and input common mode
   * - VIP, VIN
     - input
     - 0 to 1.0 V, common mode 0.5 V
     - differential input, full scale ±α·VREF (α is about 0.95)
   * - CLK
     - input
     - VDD logic
     - 16 MHz or 1.6 MHz, duty 45 to 55 %
   * - RST_N
     - input
     - VDD logic
     - asynchronous assert, release synchronised to CLK
   * - FAST
     - input
     - VDD logic, static
     - 1 selects the comparator's wide tail leg (fast range)
   * - DOUT[9:0]
     - output
     - VDD logic
     - offset binary, code 512 just above a zero input
   * - DRDY
     - output
     - VDD logic
     - high in cycle 0, while DOUT holds a new code

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 °C
   * - VREF, VCM
     - 1.0 V and 0.5 V, each through at most 50 Ω
   * - input source impedance
     - 500 Ω a side
   * - clock
     - 16 MHz (FAST = 1) or 1.6 MHz (FAST = 0), 1 ns edges

Every figure was simulated at five corners: tt (1.20 V, 27 °C), ss_hot (1.08 V, 85 °C),
ss_cold (1.08 V, -40 °C), ff_cold (1.32 V, -40 °C) and ff_hot (1.32 V, 85 °C), with the
passives at the worst case of the transistors' corner.

Conversion timing
-----------------

Cycle k counts rising edges of CLK from 0 to 15.

.. list-table::
   :header-rows: 1

   * - cycles
     - action
   * - 0 to 4
     - SAMPLE high, both top plates track VIP and VIN; DRDY high and DOUT new in cycle 0
   * - 5
     - SAMPLE falls at the rising edge, the top plates float; comparison 1 at the falling edge
   * - 6 to 14
     - the previous decision moves one group at the rising edge, comparison 2 to 10 at the falling edge
   * - 15
     - the last decision is registered; groups away from their track level return in two steps,
       one at each edge of the cycle

In the track state the M half of each side sits at VSS and the L half at VREF. After
comparison 1 the higher side's L half falls to VSS. When the first two decisions agree, the
lower side's M half then rises to VCM, and each later decision moves one M group of the lower
side from VCM to VSS or VREF. When they differ, the higher side's L half returns to VCM, and
each later decision moves one M group of the lower side from VSS to VCM (raising) or one of its
L groups from VREF to VCM (lowering). Pair A of the same half makes the last step. The
comparator sees a common mode of 0.26 to 0.50 V over all codes (model).

Performance
-----------

Every figure says where it comes from: the Python model with its parameters from block runs at
the same corner (model), the converter with every block as transistors and the drawn array as
extracted (extracted array), a block bench on its schematic (schematic), or the routed logic.
The last column names the run, listed under the table. Ranges run over the five corners, and
over both ranges where the row holds both.

.. list-table::
   :header-rows: 1
   :widths: 40 16 28 16

   * - parameter
     - limit
     - figure
     - source
   * - resolution
     - 10 bits
     - 10 bits, every code reached
     - model
   * - error of eight DC inputs after gain and offset removal
     - ±2 LSB
     - 0.389 to 0.599 LSB
     - extracted array
   * - gain error against 512/α codes per VREF
     - ±2 %
     - 0.105 to 0.440 %
     - extracted array
   * - offset
     - ±12 LSB
     - -0.148 to 0.121 LSB
     - extracted array
   * - conversions whose DOUT differs from their decisions
     - 0
     - 0
     - extracted array
   * - error of the eight inputs with the kit's mismatch, two fixed seeds, tt, fast range
     - ±2 LSB
     - 0.645 and 0.492 LSB
     - extracted array
   * - SNDR, -1 dBFS, fast range, slow input
     - at least 55 dB (58 dB stretch)
     - 60.1 dB at ss_hot
     - model (ideal sampling)
   * - largest rms DNL, 1% unit sigma, 200 arrays
     - 0.3 LSB
     - 0.175 to 0.178
     - model
   * - largest rms INL against the least-squares line, 1% unit sigma
     - 0.3 LSB
     - 0.192 to 0.201 LSB
     - model
   * - DNL and INL of the drawn array without mismatch
     - 0.1 and 0.15 LSB (plan)
     - 0.045 to 0.054 and 0.113 to 0.142 LSB
     - model
   * - reference energy a conversion, mean over all codes, all 16 cycles
     - 16 C·VREF²
     - 62.9 to 72.8 C·VREF², not met
     - model
   * - the same, bottom-plate wiring's share
     - 15 C·VREF² (plan)
     - 13.3 C·VREF²
     - model
   * - VCM energy a conversion, mean over all codes
     - none
     - 24.1 C·VREF² at tt
     - model
   * - reference energy of the eight inputs, model against the transistors, fast range
     - 20 %
     - 3.8 to 9.9 % (schematic array)
     - model and transistors
   * - the same on the extracted array, both ranges (stretch)
     - 20 %
     - 8.3 to 15.8 %
     - model and transistors
   * - codes of the eight inputs, model against the transistors, both ranges
     - 1 LSB
     - 0 to 2 LSB
     - model and transistors
   * - comparator input-referred noise, fast range, an estimate from .noise
     - 0.3 LSB rms
     - 0.129 LSB rms at ss_hot
     - schematic
   * - comparator offset, 30 fixed-seed samples, mean ± 3σ, worst of 0, 0.25 and 0.5 V common mode
     - ±12 LSB
     - -6.27 to 7.19 LSB
     - schematic
   * - comparator decision for 0.5 LSB, ss_cold
     - 10 ns fast, 250 ns low-power
     - 9.48 ns and 51.4 ns
     - schematic
   * - comparator threshold shift in the core, three most unbalanced driver states
     - ±0.1 LSB
     - -1.08 to 1.06 LSB, not met
     - extracted array
   * - sampling switch droop over eleven 1.6 MHz cycles, ff_hot
     - 0.25 LSB
     - 0.657 LSB, not met
     - schematic
   * - top-plate parasitic a side
     - 30 fF
     - 29.17 to 29.70 fF
     - extracted array
   * - difference of the two sides' top-plate parasitics
     - ±0.5 fF
     - -0.168 to -0.004 fF
     - extracted array
   * - total power at 1 MS/s, tt
     - 100 µW
     - 62.6 µW (4.4 µW transistors, 58.2 µW logic)
     - extracted array and routed logic
   * - total power at 100 kS/s, tt
     - 20 µW
     - 6.44 µW (0.50 µW transistors, 5.95 µW logic)
     - extracted array and routed logic
   * - logic timing at 16 MHz, slow and fast Liberty, 5 % derate
     - slack at least 0
     - setup 3.633 ns, hold 0.127 ns, 0 violations
     - routed logic

Every figure comes from run CI: ``.ci/run`` on a clean clone of f835bb2 with an empty HOME,
started 2026-12-25 23:42, whose sign-off reports are ``build/signoff/falsar`` and
``build/signoff/cdac_array`` of that clone. The rows marked (plan) are the plan's budgets and
are printed, not judged.

The model samples the input ideally, so its SNDR holds for slow inputs. The transmission gates'
on-resistance moves with the input at low supply, and the distortion that this adds to a fast
input is not in the model. Near Nyquist the SNDR fails 55 dB at tt and at the slow corners.

The converter's transient once stopped at ff_hot in the fast range and at ff_cold in the
low-power range with "timestep too small". Both stops were a Newton iteration running off to NaN
across the flip of the comparator's output latch. With the decision nets loaded by their wiring
to the logic both corners convert at a step bound of an 8th, a 16th and a 40th of the period
with the same codes (``make timestep-bounds``, ``doc/design_notes.rst``), and run CI converts at
every corner in both ranges.

Figures of merit
----------------

With the model's SNDR of 60.0 dB at tt for a slow input (9.68 effective bits) and the total
power above, the Walden figure P/(2^ENOB·fs) is 76 fJ a conversion step at 1 MS/s and 79 fJ at
100 kS/s. The SNDR of the low-power range was not modelled apart, so both use the fast range's.

Curves
------

The curves are made by ``tools/plot_datasheet.py`` (``make plots``) from the model with the
parameters of run CI's convert bench at tt in the fast range.

.. figure:: code_error.png

   Code error against the differential input after a least-squares line through the model's
   codes, with the transistors' codes of the eight inputs against the same line.

.. figure:: energy_by_code.png

   VREF energy a conversion for every code: the whole conversion, the bit cycles and the return
   to track in cycle 15, against the specification's 16 C·VREF².

.. figure:: linearity.png

   rms DNL and INL of every code over 200 arrays of 1% unit sigma around the drawn array.

.. figure:: spectrum.png

   Spectrum of the model's coherent -1 dBFS sine, 1021 cycles in 4096 samples, with ideal
   sampling and with kT/C and the comparator noise on.

Comparator noise
----------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
comparator's input-referred noise is an estimate. ``benches/comparator_noise.sp`` takes the
integration window from a transient, holds a copy of the comparator in evaluation at the
window's middle, and integrates the .noise density with the window's sinc² weight. The model's
SNDR uses this estimate, with kT/C of each top plate drawn from the side's capacitance.

Reference energy
----------------

The specification limits the energy drawn from VREF to 16 C·VREF² a conversion, counted over all
16 cycles with drivers and parasitics and with no credit for returned charge. The scheme cannot
meet it once the return to track is counted. After comparison 1 the higher side's L half falls
to VSS, and before the next sample it must be back at VREF. The top plate floats through the
return, so lifting 64 C from VCM to VREF against the rest of the side costs at least 16.4
C·VREF² by itself. On ideal capacitors with this switching order the whole conversion draws
39.5 C·VREF² over all codes, 8.6 of it in the bit cycles, and the published order draws 39.1.

The model, with its parameters from the block runs at tt, draws 67.1 C·VREF²:
39.5 in the capacitors with the measured Cp, 13.3 in the drawn array's bottom-plate
wiring, 6.2 in the drivers and 8.0 in the comparator's kickback into the groups held at
VREF. VCM supplies 24.1 C·VREF² (VCM times its charge) on top. The schematic transistors agree
with the model within 10 % on the eight inputs, and the extracted array within
16 %.

Limits not met
--------------

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - reason
   * - reference_energy
     - 62.9 to 72.8 C·VREF²
     - out of reach by analysis, see above
   * - model_agreement
     - 0 to 2 LSB
     - the model leaves out the comparator's threshold shift with the groups' levels
   * - core_kick_threshold
     - -1.08 to 1.06 LSB
     - the spread of the drivers' output resistance between VREF, VCM and VSS; three attempts
       in the comparator and the driver did not hold 0.1 LSB at every corner
   * - tgate_droop
     - 0.657 LSB
     - subthreshold leakage of the thin-oxide switch; a bootstrapped switch met it
