Design review
=============

The plan was reviewed once before design work, on the specification and the plan alone. Each
finding below is a case worked by hand or in a short script, with the fix that the plan now
carries. A second reading of the plan added R9. Items marked *pending* are covered by a part
that is not built yet and stand in ``signoff/pending``. Figures in the failing cases are worked by
hand or in a short script from the plan; figures in the last column come from the named runs of the schematic
netlists (no layout is extracted and the model is not built yet).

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
       every conversion (design notes), more than this estimate; model rows *pending*
   * - R2
     - With 1% unit sigma on both sides drawn independently, codes 511 and 512 carry the ratio
       errors of both sides' halves, 0.31 LSB rms against the 0.3 LSB limit. The published
       0.225 LSB is for one side.
     - high
     - The model mismatches both sides and compares the two cycle-3 choices. Otherwise dnl_rms
       stays listed with the analysis.
     - dnl_rms and inl_rms rows, *pending* (model)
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
