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

Fourth round, on the first integrated runs
------------------------------------------

The plan was changed after the first whole sign-off runs on the drawn array: its Model, Run
budget and Layout sections now carry two mirrored halves with no balance capacitor, a
comparator threshold held small in the circuit, and each transient run once for each corner and
range. One fresh reviewer read only the specification and the changed plan. It confirmed R26 in
the stopped run's log, found the mirrored floorplan sound and a 0.5% gradient between the halves
harmless (0.023 LSB at the seam codes). R26 to R28 and R32 were found in the records of the
integrated runs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R26
     - ff_cold, low-power range: the nine-conversion transient stops at 19.3876 µs, 12.6 ns
       after a falling clock edge, with "Timestep too small, timestep 4.9e-20 s, cause
       unrecorded" (clean-clone CI of 2026-12-25). A bound on the maximum step moved the stop
       between ff_hot (fast) and ff_cold (low-power), and the four convert rows had to be
       listed. Once the convert bench also carries the model's agreement, one stop voids three
       rows at that corner.
     - high
     - Not a breakpoint. The step in the message is one eighth of ngspice's smallest step, so
       the last attempt was a failed Newton iteration, and with ngdebug the solution reads NaN.
       Both stops fall where the comparator's output latch (DECP, DECN) flips. The harness gave
       those nets no wiring, so the latch flipped inside one long step and the iteration across
       it ran off. DECP and DECN now carry 10 fF of wiring each, which spreads the flip over
       steps of 7 to 76 ps. Both stopped cases convert at an 8th, a 16th and a 40th of the
       period with the same codes (design notes).
     - convert at every corner and range in CI; ``make timestep-case`` reruns the two stopped
       cases with the nodes saved, ``make timestep-bounds`` converts them at three step bounds
   * - R27
     - Any conversion on the first drawn array. P units fill the outer columns and N units the
       centre ones, and every row's bottom-plate tracks cross the whole width: 549 fF between
       bottom nets (188 fF between the sides), 1.85 fF from N bottom nets to TOPP against 0.2 fF
       the other way, and a 10.6 fF balance capacitor on TOPN. The model gives -0.46 LSB at code
       511, dnl_rms 0.39 to 0.58 and inl_rms 0.33 to 0.40, and 35.4 of 89.5 C·VREF² in the
       wiring at tt.
     - high
     - The array is drawn as two mirrored halves, each its own common centroid inside its own
       dummy ring, each side's tracks under its own units and leaving toward its drivers, with
       no balance capacitor. 160 fF between bottom nets and none between the sides; no bottom
       net reaches the other top plate above 0.0001 fF (run ``build/runs/arr_final2``).
     - dnl_rms 0.176 to 0.178 and inl_rms 0.196 to 0.201 at tt and ff_hot, wiring share 13.3
       C·VREF² at tt (model, run ``build/runs/model_step3``); group_ratio, half_ratio and
       top_plate_coupling of signoff/cdac_array.toml
   * - R28
     - Two sides whose top-plate parasitics differ by the old row's 1.7 fF: α differs by 0.20%,
       the seam codes 256, 511, 512 and 767 move by 0.26 LSB, and at 1% unit sigma the largest
       rms DNL rises from 0.166 to 0.305.
     - high
     - top_plate_balance holds the sides within 0.5 fF (0.08 LSB), and the model takes each
       side's own Cp. The mirrored array gives -0.168 to -0.004 fF (run ``build/runs/cp_final2``).
     - top_plate_balance row at ±0.5 fF; dnl_rms
   * - R29
     - The comparator's threshold shifts 0.22 to 0.52 LSB for each 32-unit group held off VREF
       on one side. Carried through the switching table it gives 0.23 to 0.54 LSB of systematic
       DNL at codes 128, 383, 384, 640, 895 and 896, so a model that carries it fails dnl_rms
       and one that leaves it out disagrees with the transistors (2 LSB). Measuring it by a core
       bisection in every model run would add 95 to 158 CPU minutes.
     - high
     - A bench of its own (comparator_threshold) bisects the threshold in the core with all 32
       drivers held at each state, to 0.016 LSB. The shift is 0.58 to 1.05 LSB in the fast range
       and -0.14 to 0.08 LSB in the low-power range. It comes from the spread of driver3's output
       resistance between the levels (VREF 3.8 to 5.8 kΩ, VSS 1.1 to 2.2 kΩ, VCM up to 16.5 kΩ
       at ss_cold). Three attempts did not reach 0.1 LSB at every corner: a cancelling
       capacitor from each input to the comparator's clock (0.063 LSB at tt, 0.469 at ss_cold,
       9 fF more on each top plate), a smaller one, and a wider VREF switch in driver3 (0.125 at
       tt). None is kept, and the row stays unmet. The model leaves the shift out and says so.
     - core_kick_threshold *pending* (runs ``build/runs/thr_*``); model_agreement *pending*;
       dnl_rms
   * - R30
     - A series pair whose middle plate has four neighbouring Metal5 plates 0.24 µm away carries
       2.7 fF on its middle node, so the pair is 0.41 C: 0.18 LSB of DNL and 0.57 LSB of INL on
       ideal units.
     - high
     - Each middle plate stands at least 2.18 µm from any other Metal5 plate, over a Metal2
       plate of its own pair's bottom net. The pairs come out at 0.489 and 0.503 units, and the
       model gives 0.051 LSB of DNL and 0.135 LSB of INL on the drawn array without mismatch at
       tt (0.055 and 0.142 at ff_hot).
     - group_ratio and half_ratio rows; the model's dnl_systematic_lsb and inl_systematic_lsb
       and its energy_bottom_parasitic_cvref2 (run ``build/runs/model_step3``)
   * - R31
     - energy_agreement at tt: signoff puts the configured netlist in place of every cell that a
       deck names, so a deck that includes the schematic cdac_array still runs the extracted
       one, and the specification's row on schematic transistors would never be simulated.
     - medium
     - The agreement bench is a command bench that composes its own decks with the schematic
       array ahead of the configured netlist, and prints the Cp of its own cdac_cp run and the
       Cp that its transient's first DAC step implies.
     - agreement bench's cp_p_ff, cp_n_ff and transient_cp_ff (24.6 fF from the transient
       with the schematic array and the old balance capacitor against 37 fF extracted, run
       ``build/runs/agree_tt``)
   * - R32
     - Clean-clone CI of 2026-12-25: 149.7 minutes and 822 CPU minutes against CI's 120-minute
       stop. Each nine-conversion transient took 1342 to 1512 s of CPU with eight at once, and
       the model bench ran two more at every corner, again at ss_hot for the sndr row and again
       for the planted fault.
     - high
     - Each transient runs once for each corner and range. convert carries the model's
       agreement, agreement runs the schematic array, and the model bench runs block benches
       and the model alone (3.7 CPU minutes at tt, run ``build/runs/model_step3``), so the sndr
       row and the planted fault that moves a model figure cost minutes. The convert deck runs
       with xtrtol 14 (565 s of CPU at tt against 720 s, codes unchanged).
     - CPU minutes printed by .ci/run for each phase and the whole run; each transient's
       cpu_s; convert_run_time *pending*
