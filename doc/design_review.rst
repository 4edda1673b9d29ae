Design review
=============

The plan was reviewed once before design work, on the specification and the plan alone. Each
finding below is a case worked by hand or in a short script, with the fix that the plan now
carries. A second reading of the plan added R9. Items marked *pending* are covered by a part
that is not built yet and stand in ``signoff/pending``. Figures in the failing cases are worked by
hand or in a short script from the plan; figures in the last column come from the named runs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The higher side dumps its L half (64 C) to VSS in cycle 2, and VREF must restore it when
       the array returns to track. The bit cycles alone draw 6.60 C·VREF² over all codes, the
       whole conversion about 40 (through VCM) or 62.5 (direct). The 16 C·VREF² limit cannot be
       met by this scheme as planned.
     - high
     - Energy is counted over all 16 cycles, cycle 15 included, and the return goes through
       VCM. The reference_energy row is expected to miss and is listed with that analysis.
     - convert bench prints VREF energy per conversion over 16 cycles: 78 to 111 C·VREF², mean
       94, at tt in either range (signoff run of 2026-12-24). Cycle 15 alone draws 76.5 of it in
       every conversion (design notes), more than this estimate. The model draws 83.3 to 96.9
       over all codes with every part (signoff run ``build/signoff_s2``); reference_energy
       *pending*
   * - R2
     - With 1% unit sigma on both sides drawn independently, codes 511 and 512 carry the ratio
       errors of both sides' halves, 0.31 LSB rms against the 0.3 LSB limit. The published
       0.225 LSB is for one side.
     - high
     - The model mismatches both sides and compares the two cycle-3 choices. Otherwise dnl_rms
       stays listed with the analysis.
     - dnl_rms and inl_rms rows with both orders printed: 0.166 and 0.189 LSB as built on
       ideal capacitors, 0.31 in the paper's order; 0.39 to 0.58 on the drawn array from its
       bottom-plate coupling (design notes, ``build/signoff_s2``), *pending*
   * - R3
     - DAC steps scale by α = 128C/(128C + Cp) while the input does not. With Cp of 43 fF, or
       27 fF plus 12 LSB of offset, a +0.95 input clips at code 1023 and the fit error reaches
       2.4 to 3.2 LSB.
     - high
     - Cp at most 30 fF a side, inputs at ±0.90, full scale stated as ±α·VREF.
     - top_plate_parasitic row (cdac_cp bench, every corner); convert prints α
   * - R4
     - DOUT loaded at the edge that registers comparison 10 takes the previous LSB (-0.95 then
       -0.60 gives 205 for 204), and a bench that converts each input twice does not see it.
     - medium
     - DOUT and DRDY update at the edge that starts the next cycle 0. The convert bench decodes
       each conversion's own decisions and compares them with DOUT.
     - convert_dout row; logic bench *pending*
   * - R5
     - At 45% duty and 16 MHz the DAC's half cycle is 28.1 ns less the logic delay, not 31 ns.
       A driver sized for 31 ns leaves 0.32 LSB of the cycle-2 step.
     - medium
     - driver3 and the comparator are budgeted for 26 ns at ss_cold.
     - driver3_settle row (ss_cold), 0.00005 LSB (run ``build/runs/drv_settle_ssc``);
       duty crossings *pending*
   * - R6
     - The break-before-make gap is a difference of gate delays and is shortest at ff, 1.32 V,
       -40 C, a corner the plan did not have. Each 10 ps of overlap at 1 mA costs about
       1.7 C·VREF.
     - medium
     - ff_cold is a locked corner and the no-overlap budget is set there.
     - driver3_gap row (ff_cold), 0.067 ns (run ``build/runs/drv_overlap_ffc``)
   * - R7
     - About 92 flip-flops at 16 MHz draw about 54 uW of clock power against a 40 uW logic
       budget.
     - medium
     - Logic budget 60 uW at 16 MHz and 6 uW at 1.6 MHz; idle registers are gated or enabled.
     - power_fast and power_low rows, *pending* (routed report)
   * - R8
     - 15-minute transients at 1.6 MHz, the model at every corner with two arrays and a model
       fault at every corner add up to about 180 CPU-minutes before DRC and the flow.
     - medium
     - Every nine-conversion transient is bounded by events, not by the period, and faults
       aim at short benches. Still open: the whole converter takes 11.0 minutes of CPU in the
       fast range and 11.9 in the low-power range at tt (runs ``build/runs/conv_tt_f1`` and
       ``conv_tt_f0``), against 5. A leaner driver3 is the next step.
     - phase times printed by ``.ci/run``; attempts and CPU times in the design notes;
       ``convert_run_time`` in ``signoff/pending``
   * - R9
     - A comparator that never flips (for example the narrow tail at 0.5 V common mode at
       ss_cold with FAST=0) repeats one decision, so all eight inputs give the same code. A
       least-squares line through equal codes has zero residual, and dc_error passes. Half the
       gain or a reversed sign passes too.
     - high
     - The convert bench also fits gain and offset. Its gain must lie within 2% of 512/α codes
       per VREF, with α taken from the first DAC step of the same run, and its offset within
       12 LSB of the ideal line, in both ranges at every corner.
     - convert_gain and convert_offset rows; post-script tests with a stuck, a half-gain and a
       reversed record; comparator_delay_low row (narrow tail, ss_cold)

Second round
------------

The plan was reviewed again after the first transistor cut converted at every corner. One
reviewer with no part in the plan read the specification, the changed plan, the first round and
the locked rows, and worked cases by hand and in short scripts. Its ideal counts reproduce the
plan's (70.6, 42.9 and 39.1 C·VREF² a conversion, 6.64 for the bit cycles). R16 was found in the
reading of the convert record rather than by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10
     - Any input. The first cut moved every group to VCM at the end of cycle 14 and then to its
       track level, so each L half at VREF went VREF to VCM to VREF: 76.5 C·VREF² in cycle 15
       of every conversion, about 64 of it on ideal capacitors.
     - high
     - Only groups away from their track level move, through VCM where they rise to VREF. Ideal
       mean 39.5 C·VREF² with R17's branch. reference_energy stays out of reach by analysis,
       because the higher side's L half alone costs at least 16.4.
     - sar_ctrl's ideal count (design notes): 39.46 mean. Convert at tt, schematic array: cycle
       15 draws 30.8 to 49.7 C·VREF², mean whole conversion 62.7 (runs ``fin_tt_f1``,
       ``fin_tt_f0``); reference_energy *pending* (model)
   * - R11
     - 16 MHz at 45% duty. A return in three steps needs three settling steps, but cycle 15 has
       two edges 28.1 ns apart before SAMPLE rises, so the VREF step would land on the sampling
       edge and be counted in the next conversion.
     - high
     - VSS-bound and VCM-bound moves together at the edge that starts cycle 15, the VREF step at
       its falling edge.
     - ideal count: no driver moves while SAMPLE is high; driver3 settles within 0.1 LSB in
       11.75 ns at ss_cold (``settle_time_ss_cold``); convert at ss_cold at 45% and 55% duty
       gives the codes of 50% (``duty45_ss_cold_f1``, ``duty55_ss_cold_f1``); logic bench
       *pending*
   * - R12
     - +0.90 input. The bit cycles drew 29.7 C·VREF² against 9.9 ideal. Every comparator reset
       drew about 1.7 C·VREF² and every evaluation returned it while any group sat at VREF:
       common-mode kickback of the input pair onto the floating top plates.
     - medium
     - Kickback measured as VREF charge a comparison in a block bench and cut by opening the
       tail once the latch has decided (fast range). Driver charge beyond the capacitors' own
       measured the same way. Both are model parameters.
     - comparator_kickback bench and rows; driver3_charge bench (0.74 to 0.86 Cu·VREF a rise
       to VREF); energy_agreement 3.6 to 9.9% with both charges in the model
       (``build/signoff_s2``)
   * - R13
     - CI with the model bench's own transient at five corners, mismatch seeds and the extracted
       array: about 25 nine-conversion transients of 11.5 minutes.
     - medium
     - driver3 cut from 44 to 32 devices, which saves a quarter of the CPU time. One mismatch
       row in CI, more seeds in ``make mismatch``. Each transient prints its CPU time.
     - ``convert.cpu_s``; CI phase times; convert_run_time *pending* (9.6 and 10.3 minutes at tt
       on the schematic array under light load, runs ``head_tt_f1``, ``head_tt_f0``)
   * - R14
     - Input near zero. The first comparison is made near 0.5 V common mode and the last ones
       near 0.26 V, but comparator_offset measured at 0 V only.
     - medium
     - Each fixed-seed sample is measured at 0, 0.25 and 0.5 V, the row holds the worst, and
       each sample's change from 0.5 V to 0 V is printed.
     - comparator_offset row (both ranges)
   * - R15
     - The drawn array holds cap_cmim units, dummies and routing but no N+ area, so an own LU.b
       measurement on it finds nothing.
     - low
     - LU.b is measured on test layouts with a known answer and on the routed logic block.
     - ``make rules`` in CI: LU.b finds no N+ area on the array and says so, and 7276 N+ areas
       with no violation on the routed logic
   * - R16
     - +0.30 at ff_cold, fast range: code 672 against 670, which set dc_error's worst 1.488 LSB.
       The comparator decided 1 with the top plates settled at -0.43 mV, while its static offset
       there is below 0.06 mV.
     - medium
     - The kickback bench confirms the mechanism: with one side's group on VSS or VCM and the
       other's on VREF the decision threshold moves by 0.23 to 0.51 LSB, because the two driver
       paths' on-resistances let the top plates follow the kick unequally.
     - comparator_kick_threshold row; dc_error at ff_cold, fast range, 0.607 LSB on the schematic
       array with the new sequence (``fin_ff_cold_f1``)
   * - R17
     - 1% unit sigma, both sides mismatched, 200 arrays: the paper's order gives 0.31 LSB
       largest rms DNL at codes 511 and 512, against the 0.3 limit.
     - high
     - The differing-bits branch returns the higher side's L half from VSS to VCM in cycle 3 and
       lowers with the lower side's L groups from VREF to VCM: DNL 0.17 and INL 0.19 on ideal
       capacitors, comparator common mode 0.26 to 0.50 V.
     - sar_ctrl's ideal count (every code reached, common mode 0.257 to 0.500 V); convert at every
       corner in both ranges; dnl_rms and inl_rms *pending* (model)

Third round, on the changed blocks and the drawn array
------------------------------------------------------

The plan was changed again where the blocks and the drawn array departed from it: the 32-device
driver3, the comparator's tail cut in the fast range, two mismatch seeds of the whole converter
in CI, and the drawn array's placement, routing and parasitics. One fresh reviewer read only the
specification and the changed plan, and worked cases by hand and in short Python scripts with a
behavioural model of the switching order (no circuit simulation). Its model reproduces the plan's
figures with equal α on both sides (0.167 LSB rms DNL and 0.200 LSB rms INL over 200 arrays,
60.95 dB ideal SNDR).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R18
     - The two sides' α differ (P 0.956, N 0.969, from Cp of about 36 and 26 fF). From cycle 4
       every step is made on the lower side with its own α, while the steps of cycles 2 and 3
       carry the other side's, so each seam code is 1 + 128·Δα/α LSB wide. With no mismatch
       codes 512 and 767 go missing and DNL reaches ±1.72 LSB. At 1% unit sigma the largest rms
       DNL is 1.74 LSB and rms INL 0.51 LSB, and SNDR at -1 dBFS falls to 54.5 dB with 0.3 LSB
       of comparator noise. No single α lets a model agree with the converter within 1 LSB.
     - high
     - A cap_cmim of 2.6 µm by 2.6 µm (10.6 fF at tt) on TOPN in falsar_core balances the two
       sides' parasitics, so both carry about 37 fF and the same α. Both then miss the 30 fF
       budget, which stays pending with the placement that would meet it. The model will carry
       α for each side.
     - top_plate_balance row (P less N within ±1.7 fF at every corner; -0.81 to 1.11 fF at tt,
       ss_hot and ff_cold, run ``build/runs/bal_cp``); dc_error on the extracted array
   * - R19
     - The array row bounds each group, not each half. Every L-half group at +0.075 units and
       every M-half group at -0.075 units passes the 0.1-unit row but gives +2.25 LSB DNL at
       codes 256 and 768, because the cycle-2 step weighs 4 LSB a unit.
     - medium
     - The array's bench also prints each half's sum against 64 units, and a row holds it within
       0.06 units (0.037 to 0.044 at the five corners, run ``build/runs/half_ratio``).
     - half_ratio row of signoff/cdac_array.toml
   * - R20
     - DONE is the OR of the latch outputs, so it detects a level, not a decision. If both
       outputs rise past the inverters' threshold before the latch resolves a 0.5 LSB input,
       the tail opens early and the decision can come late or not at all.
     - medium
     - No change to the circuit. ``comparator_done`` counts DONE's rising edges in each
       evaluation at ±0.05 LSB and ±0.0005 LSB (0.26 V common mode) and reads the latched
       decision. DONE rose exactly once in every evaluation at all five corners in both ranges,
       and every 0.05 LSB comparison decided the right way. At 0.0005 LSB the comparator's own
       offset decides in the low-power range at ss_cold and ff_cold.
     - comparator_done_pulses and comparator_done_decisions rows (runs ``build/runs/done_*``);
       comparator_delay_fast row with the cut in place (9.48 ns)
   * - R21
     - Two passing seeds bound the yield only at 22% with 95% confidence, and cover tt in the
       fast range alone.
     - medium
     - The two seeds stay in CI as a regression check of the whole converter with mismatch. The
       yield claim is the model's Monte Carlo over 200 arrays, and ``make mismatch`` runs more
       seeds, whose results are recorded, failures too.
     - convert_mismatch row; ``make mismatch``; dnl_rms and inl_rms over 200 arrays of the
       model (``build/signoff_s2``)
   * - R22
     - The low-power range has no tail cut, so its kickback a comparison is about 1.67 times the
       fast range's, and a model with one kickback parameter loses 12 points of the 20%
       agreement margin in one range.
     - low
     - The model takes the kickback of each range, before and after the decision, from
       comparator runs in that range.
     - The model bench runs the kickback bench in the range of its run, which is the fast range
       for every model row; the charge is taken for reset and evaluation together, not apart.
       The low-power range's kickback enters no model row.
   * - R23
     - The extracted unit is 6.63 fF against 6.32 fF in the schematic, because each strip
       couples to its own unit's plate margin, and the plan does not say which Cu normalises
       the energy of an extracted run.
     - low
     - Cp is the top plate's capacitance less the switched capacitance of its groups, so α is
       consistent. The convert bench still normalises by a schematic unit, so its energies on
       the extracted array read about 5% high. The model will normalise by the switched unit
       of the array it uses.
     - cdac_cp; the model bench takes Cu as the switched unit from cdac_ratio and brings the
       transient's energies to it before comparing
   * - R24
     - The plan's text on driver3 admits a reading in which the VREF PMOS conducts when it is
       not requested.
     - low
     - The gate-level table is in the design notes (VREF gate straight from its NAND3, VCM
       NMOS gate straight from the NOR4, inverters to the VSS gate and the VCM PMOS gate, and
       sensing inverters behind the VREF and VSS gates).
     - driver3_settle (every state), driver3_overlap (every transition in use, ff_cold)
   * - R25
     - With two mismatch seeds the CI holds about 24 nine-conversion transients, three waves on
       8 cores, 36 minutes at 12 minutes a run.
     - low
     - Each transient prints its CPU time and .ci/run prints each phase's time.
     - ``convert.cpu_s``; CI phase times; convert_run_time *pending*

Checked without a finding: full scale and clipping with 12 LSB of offset (21 LSB of margin at
+0.90), a 0.1% linear gradient across the array against the groups of 32 off centre by 3.4 µm
and the pairs by 26 µm (below 0.01 LSB), every driver3 transition in use and those of an
asynchronous reset, the tail cut across the half cycle and at a change of FAST (FAST must change
only while RST_N is low), the differential part of the kickback through the unequal side
capacitances (a fixed offset that the fit removes), and the kickback's ripple on VREF behind
50 Ω (about 0.6 mV, gone within 50 ps).
