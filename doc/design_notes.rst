Design notes
============

Each failure met while the converter was designed, with its cause and fix, and each recorded
attempt on a budget. Figures name the run folder that produced them, under ``build/`` of the
working tree that ran them (run folders are not committed). A figure comes from the schematic
netlists unless it says that it comes from the extracted array. The model is not built yet.

Array series pairs fail the operating point
-------------------------------------------

The dummy groups are built as series pairs of half units, and the node between the two
capacitors of a pair has no DC path. The operating point of every deck that holds the array
found a singular matrix and fell back to a transient operating point. Decks that include the
array set ``.option rshunt=1e12``, which gives every node 1 TΩ to ground. Over a 10 µs
transient that shunt moves a 3 fF node by less than 1 µV.

Output latch starts metastable
------------------------------

The operating point of the whole converter settles the comparator's NAND output latch on its
own logic threshold (DECP and DECN both at 0.609 V at tt, with the ``adc_bridge`` threshold at
0.6 V), because the comparator is in reset at time zero and both latch inputs are high. The
first logic edge then depends on numerical noise. The harness now sets
``.nodeset v(decp)=0 v(decn)=1``, so the latch starts in one state as a real one powers up in
one. The state is overwritten by the first comparison of the settling conversion.

XSPICE forces a tight truncation error
--------------------------------------

With any XSPICE device in the circuit, ngspice reduces ``trtol`` to 1 (it prints "Reducing
trtol to 1"). The converter transient then takes many small steps at every clock edge. The
variable ``xtrtol`` sets the value used instead, and the configuration sets it to 7 (the
ngspice default) in ``[spice] init``. Over the first 1.28 µs of the fast-range convert deck at
tt (probe runs ``build/probe/p_a`` with trtol 1 and ``build/probe/p_b`` with xtrtol 7):

.. list-table::
   :header-rows: 1

   * - setting
     - accepted points
     - Newton iterations
     - CPU time
   * - trtol 1
     - 4119
     - 17181
     - 248 s
   * - xtrtol 7
     - 2569
     - 10994
     - 173 s

The differential top-plate voltage of the two runs differs by at most 0.012 mV (0.006 LSB) over
every cycle of that window.

Comparator bench ran twice
--------------------------

``comparator_speed`` had a ``.control`` block with ``run`` as well as ``.tran`` and ``.meas``
lines. In batch mode ngspice ran the analysis a second time after the control block, and on that
pass every ``.meas ... param=`` line failed with "insertnumber: fails", so delay_ns had no value.
The control block only wrote a waveform file that nothing reads, and it was removed.

Noise analysis saved nothing
----------------------------

``comparator_noise`` saves a few node voltages before its transient and AC runs. The same save
list then applied to ``noise``, whose vectors are not node voltages, and ngspice stopped with
"no data saved for Noise analysis". A ``delete all`` before ``noise`` clears the list, and the
bench now gives 0.133 LSB at ss_hot in the fast range (run ``build/runs/cmp_noise2``).

Noise bench stopped at its first transient step
-----------------------------------------------

``comparator_noise`` gave its figure at ss_hot, the row's corner, but at tt, ss_cold, ff_cold and
ff_hot the transient of one or more common modes stopped at its first step with "Timestep too
small: trouble with node fast" (or vdd), and the row had no value. The held copy sits in the same
circuit as the working copy, with its inner nodes pinned through 1 MH chokes. In a transient a
1 MH choke is open at the first step, so those nodes float while the copy is held in evaluation,
and its latch regenerates at time zero. The choke is now a parameter: 1 pH for the transient,
1 MH for ``.ac`` and ``.noise``. With the bench before the change ``signoff sim signoff/falsar.toml
comparator_noise`` stopped at tt, ss_cold, ff_cold and ff_hot. With it, the same command on
2026-12-25 gave 0.125 (tt), 0.099 (ss_cold), 0.133436 (ss_hot, as before to six digits), 0.114
(ff_cold) and 0.148 LSB (ff_hot).

Comparator too slow at high common mode
---------------------------------------

The first wide tail leg, 2 µm by 1 µm, decided 0.5 LSB in 10.19 ns at ss_cold at 0.55 V common
mode against a 10 ns budget (run ``build/runs/cmp_speed_ssc_f1``). At 0.55 V the PMOS pair has
the least overdrive. Widening the leg to 2.5 µm gave 9.33 ns and 3 µm gave 8.71 ns, with the
energy of a comparison rising from 190 fJ to 205 fJ. The leg is now 3 µm
(run ``build/runs/cmp_speed2``: 8.72 ns; ``build/runs/cmp_noise2``: noise 0.133 LSB at ss_hot).

Unit-capacitor ramp missed in the low-power range
-------------------------------------------------

The convert deck measures Cu from the current of one unit capacitor on a 10 V/µs ramp. With the
step limit raised to a period/8, the 1.6 MHz run took steps of up to 78 ns, and only two points
fell inside the 40 ns to 110 ns window that the post script averages, so it stopped with "no
unit-capacitor ramp in the record" (run ``build/runs/conv_tt_f0``). The ramp now has a corner
every 10 ns. Each corner is a breakpoint, so the window always holds eight points.

Hold droop of the sampling switch
---------------------------------

The switch droops 0.657 LSB over eleven 1.6 MHz cycles at ff_hot, against a 0.25 LSB budget
(run ``build/runs/tg_droop_ffh``). Runs with one part of the switch removed at a time
(``build/helper_tgate/exp_*``) showed the cause:

.. list-table::
   :header-rows: 1

   * - switch
     - droop at ff_hot
   * - as designed
     - 0.657 LSB
   * - nmos stack alone
     - 0.542 LSB
   * - pmos alone
     - 0.195 LSB
   * - junction areas set to zero
     - 0.705 LSB

Subthreshold current of the three-NMOS stack dominates: 107 pA from 1 V to 0 V in a DC check.
The PMOS adds about 50 pA at 0 V, from gate tunnelling and gate-induced drain leakage to its
well, and neither depends on the junction areas. Longer channels do not help on this kit. One
0.5 µm wide thin-oxide NMOS leaks 0.72 nA at 0.13 µm length and 6.4 nA at 0.5 µm, and the
best trade of leakage against on-conductance near 0.42 V gives about 8 µS, where settling at
ss_cold needs 13 to 20 µS. A CMOS transmission gate of thin-oxide devices therefore cannot meet
both budgets.

Four attempts with a boosted NMOS gate were run (``build/helper_tgate/cand/c1`` to ``c6``):

.. list-table::
   :header-rows: 1

   * - attempt
     - droop at ff_hot
     - settling at ss_cold
   * - boosted gate, eight thin-oxide NMOS in series
     - 0.395 LSB
     - 0.050 LSB
   * - boosted thick-oxide NMOS 2 µm by 0.6 µm, thick-oxide PMOS
     - 0.023 LSB
     - 0.0005 LSB
   * - the same at 1 µm
     - 0.011 LSB
     - 0.00005 LSB
   * - boosted thick-oxide NMOS 1.5 µm by 0.5 µm, thin-oxide PMOS
     - 0.071 LSB
     - 0.00005 LSB

A bootstrapped switch meets the budget, but the specification names CMOS transmission gates
for this converter and leaves the bootstrapped switch to later work, and thick-oxide devices are
outside the plan. The transmission gate stays, and tgate_droop stays on the pending list with
0.657 LSB as its best figure.

Run time of the whole converter
-------------------------------

The plan allows 5 minutes of CPU time for a nine-conversion transient. About 1850 PSP
transistors make each Newton iteration cost about 13 ms, 85 % of it in device evaluation, and
driver3 holds three quarters of the transistors. Most time steps fall at clock edges. Attempts
on the first 1.28 µs of the fast-range deck at tt (one thread):

.. list-table::
   :header-rows: 1

   * - change
     - CPU time
     - run
   * - trtol 1, step limit period/40
     - 248 s
     - ``build/probe/p_a``
   * - xtrtol 7
     - 173 s
     - ``build/probe/p_b``
   * - xtrtol 7, step limit period/8
     - 112 s
     - ``build/probe2/spec/convert/p50``
   * - the same with 200 ps logic bridge edges instead of 50 ps
     - 114 s
     - ``build/probe2/spec/convert/p200``

The whole nine-conversion deck with xtrtol 7 and a period/8 step limit takes 659 s of analysis
(11.0 minutes CPU) in the fast range at tt (run ``build/runs/conv_tt_f1``), and 11.9 minutes in
the low-power range (run ``build/runs/conv_tt_f0``). The 5-minute budget is not met. A driver
with fewer transistors is the next step.

Reference energy of the return to track
---------------------------------------

The transistors draw 78 to 111 C·VREF² from VREF a conversion at tt, against the 16 C·VREF²
limit. Integrating the positive VREF current cycle by cycle over the record of the fast-range
convert run at tt (``build/signoff/falsar/spec/convert/tt_fast_1/convert.dat``, Cu of 6.32 fF
from the same run, cycles counted from 3.5 clock periods after time zero) gives the figures below.
They lie within 0.3 C·VREF² of the totals that the post script prints, whose windows start five periods
before each fall of SAMPLE that it finds.

.. list-table::
   :header-rows: 1

   * - input
     - cycle 0
     - cycles 5 to 14
     - cycle 15
     - total
   * - -0.004
     - 1.5
     - 1.3
     - 76.5
     - 79.4
   * - +0.004
     - 0.4
     - 1.3
     - 76.5
     - 78.3
   * - +0.90
     - 2.7
     - 29.7
     - 76.6
     - 109.1

The bit cycles draw little, as the switching scheme intends. The return to track in cycle 15
recharges both L halves (64 C a side) from VCM to VREF, which is 64 C·VREF² on ideal
capacitors, and the bottom-plate parasitics of the array and drivers add the rest. The limit
cannot be met while the track state holds the L halves at VREF. The reference_energy row stays
pending until the model is built, and the track state is a question for the plan.

Return to track in two steps
----------------------------

The first cut moved every group to VCM at the end of cycle 14 and then to its track level, so
each L half at VREF went VREF to VCM to VREF in every conversion. sar_ctrl now moves only the
groups away from their track level. At the edge that starts cycle 15 every M-half group goes to
VSS and every L-half group that is not at VREF goes to VCM. At the falling edge inside cycle 15
the L-half groups go to VREF. The differing-bits branch changed in the same step: its cycle 3
returns the higher side's L half from VSS to VCM, and its later lowering steps take the lower
side's L groups from VREF to VCM.

An Icarus testbench kept outside the repository drove sar_ctrl itself with an ideal comparator
and ideal capacitors (Cp of 3.6 C, charge conserved on both floating top plates, returned
charge not credited) over all 1024 codes:

.. list-table::
   :header-rows: 1

   * - figure
     - first cut
     - two-step return and new branch
   * - mean VREF energy a conversion
     - 70.64 C·VREF²
     - 39.46 C·VREF²
   * - mean of the bit cycles
     - 6.64 C·VREF²
     - 8.57 C·VREF²
   * - the eight test inputs
     - 73.94 79.13 64.00 64.00 64.00 64.00 78.98 73.94
     - 52.76 38.74 33.54 37.81 37.81 32.79 41.99 52.76
   * - codes reached, code errors
     - 1024, 0
     - 1024, 0
   * - comparator common mode
     - 0.015 to 0.500 V
     - 0.257 to 0.500 V
   * - settled top plates
     - 0.014 to 0.986 V
     - 0.014 to 0.986 V
   * - driver moves while SAMPLE is high
     - 0
     - 0

Reference energy attempts
-------------------------

The VREF energy of each conversion is now printed by cycle group (cycles 0 to 4, 5 to 14 and
15). Three transistor attempts have been recorded on the reference energy. The first cut is
the first (see above). The second changed only driver3 (below). The third is the two-step return
with the new branch on the 32-device driver3. Fast range at tt, C·VREF², schematic array:

.. list-table::
   :header-rows: 1

   * - attempt, cycles
     - -0.90
     - -0.60
     - -0.25
     - -0.004
     - +0.004
     - +0.30
     - +0.65
     - +0.90
   * - 1, cycle 15
     - 76.5
     - 76.5
     - 76.6
     - 76.6
     - 76.6
     - 76.6
     - 76.5
     - 76.5
   * - 1, whole
     - 106.7
     - 109.4
     - 81.5
     - 79.3
     - 78.2
     - 80.4
     - 111.1
     - 108.9
   * - 2, whole
     - 105.8
     - 109.0
     - 81.3
     - 79.1
     - 78.0
     - 80.1
     - 109.8
     - 108.0
   * - 3, cycles 0 to 4
     - 0.5
     - 2.8
     - 3.5
     - 1.4
     - 0.3
     - 2.4
     - 3.8
     - 2.7
   * - 3, cycles 5 to 14
     - 29.4
     - 29.8
     - 11.4
     - 8.5
     - 8.5
     - 10.4
     - 30.5
     - 29.4
   * - 3, cycle 15
     - 49.5
     - 30.8
     - 38.9
     - 43.6
     - 43.6
     - 36.9
     - 33.9
     - 49.5
   * - 3, whole
     - 79.4
     - 63.4
     - 53.8
     - 53.5
     - 52.4
     - 49.7
     - 68.2
     - 81.6

The means are 94.4, 94.0 and 62.7 C·VREF² (runs ``build/runs/base_tt_f1``, ``drv_tt_f1`` and
``fin_tt_f1``). The low-power range gives the same figures within 0.7 C·VREF² (``base_tt_f0``,
``drv_tt_f0``, ``fin_tt_f0``, mean 62.7 for the third attempt). Cycle 15 now draws 6.7 to
11 C·VREF² more than the ideal count at every input (ideal 42.8 23.6 28.5 32.6 32.6 28.6 27.0
42.8 for that cycle alone). Near zero input the bit cycles rise from 1.3 to 8.5 C·VREF²
against 5.2 ideal, because the lower side's L half now stays at VREF through the differing-bits
branch and every comparator reset draws from VREF through it. At ±0.90 the bit cycles still draw
about 29.5 against 9.9 ideal, which is the comparator's kickback (see below). The ideal scheme
needs 39.5 C·VREF², and the higher side's L half alone costs at least 16.4, so the 16 C·VREF²
limit stays out of reach by analysis. Each attempt has a record of its own,
``doc/attempts/reference_energy_1.rst`` to ``reference_energy_3.rst``, which the locked row
names as out_of_reach.

Leaner driver3
--------------

driver3 had 44 devices, and 32 copies held three quarters of the converter's transistors. It
now has 32. The four input inverters are gone, and each path has one request gate that waits for
the other two switches' gates to cross off, sensed on the gates themselves or on an inverter
behind them:

.. list-table::
   :header-rows: 1

   * - path
     - gate
     - inputs
   * - VREF
     - NAND3 driving GP
     - UP, GNB, GMP
   * - VSS
     - NAND3 and inverter to GN
     - DN, GP, GMP
   * - VCM
     - NOR4 to GMN, inverter to GMP
     - UP, DN, GN, GPB

The interlock covers all six transitions. VSS to VREF is not used by the sequence, but an
asynchronous reset in the middle of a conversion takes an L-half group straight there. UP and DN
both high is never driven and was not simulated. driver3_settle stays at 5.3e-5 LSB at ss_cold
and driver3_gap falls from 0.067 to 0.044 ns at ff_cold (runs ``build/runs/drv_c_settle_ss_cold``
and ``drv_c_overlap_ff_cold``). The slowest transition settles within 0.1 LSB in 11.75 ns at
ss_cold (``settle_time_ss_cold``), so both clock duty limits (28.1 ns half cycles at 16 MHz) leave
more than 16 ns.

CPU time of the convert transient at tt, now printed as ``convert.cpu_s`` (ngspice's total
analysis time). These runs shared the machine with up to five others, so they compare with each
other and not with the 11.0 minutes recorded earlier on a quieter machine:

.. list-table::
   :header-rows: 1

   * - design
     - fast range
     - low-power range
     - runs
   * - first cut
     - 17.3 min
     - 18.4 min
     - ``base_tt_f1``, ``base_tt_f0``
   * - 32-device driver3
     - 13.2 min
     - 13.6 min
     - ``drv_tt_f1``, ``drv_tt_f0``
   * - 32-device driver3 and new sequence
     - 12.7 min
     - 13.7 min
     - ``fin_tt_f1``, ``fin_tt_f0``
   * - the same, lighter load
     - 9.6 min
     - 10.3 min
     - ``head_tt_f1``, ``head_tt_f0``

The driver cuts the CPU time by a quarter. The 5-minute budget is still missed, and no further
cut of driver3 keeps its interlock. The 64 kit buffers of the harness (256 transistors) and the
comparator are the next largest shares. convert_run_time stays pending.

Driver charge
-------------

``driver3_charge`` steps one driver through VSS, VCM, VREF, VCM, VSS, VREF and VSS with a
32-unit group on a side's top plate, and subtracts the group's own charge from the positive VREF
charge of each edge. Only the transitions that end at VREF draw more than 0.04 fC:

.. list-table::
   :header-rows: 1

   * - fC
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - VCM to VREF
     - 3.59
     - 3.31
     - 3.23
     - 3.97
     - 4.06
   * - VSS to VREF
     - 4.67
     - 4.67
     - 4.60
     - 4.77
     - 4.91

Runs ``build/runs/charge_fin_tt`` and ``charge_fin_<corner>``. The extra charge is 0.74 to 0.86
Cu·VREF a rise, a model parameter.

Top plates below VSS at the return
----------------------------------

At the ±0.90 inputs one top plate dips below VSS for about 1 ns at the edge that starts cycle
15: -75 mV at ff_cold, -56 mV at tt and -18 mV at ss_hot (runs ``fin_<corner>_f1``). The lower
side's M half falls to VSS there while its L half holds at VREF through 0.5 µm switches, which
the array pulls down and which refill from VREF. The first cut dipped to -0.28 V at the same
edge. The dip comes after the last decision and far below junction turn-on, and sampling still
settles within 0.023 LSB of the source (``sample_error_lsb`` at ss_cold), so no mend was made.
Read 2 ns ahead of every clock edge of the hold phase, the top plates stay between 0.016 and
0.972 V at every corner in both ranges. The mechanism was not isolated in a block run.

Leakage in the low-power range at ff_hot
----------------------------------------

At ff_hot in the low-power range the mean VREF energy is 81.2 C·VREF² against 69.5 in the fast
range, and VCM draws 116 to 127 against 32 to 42 (runs ``fin_ff_hot_f0`` and ``fin_ff_hot_f1``).
The excess grows with the conversion time, which points to off-state leakage of the driver
switches over the 10 µs conversion. It was not isolated in a block run, and the model will need
a leakage term there.

Convert post script
-------------------

Two figures failed their first test. The first sampled-error figure was read at the fall of
SAMPLE and showed up to 1.3 LSB in proportion to the input, which is the transmission gate's
charge injection as it opens, not settling. It is now read 1 ns earlier. The first test of the
settled top-plate range used a glitch half a cycle long, which covered the readout 2 ns ahead of
the next edge. The test glitch now lasts 12.5 ns, as a real switching transient does.

Drawn array
-----------

``tools/draw_cdac.py`` draws the 268 units at a 3.41 µm pitch in 16 columns by 17 rows, inside
a ring of 70 dummy units on a Metal5 VSS frame with two substrate ties (111.26 µm by 81.42 µm).
The P side takes the outer columns and the N side the centre columns. Each column has a
TopMetal1 strip over its units, and each bottom plate drops through a Via4 onto a Metal4 track
that runs under the plates to Metal3 trunks at the sides. Every binary group from 16 to 2 is
placed on point-symmetric slot pairs. The groups of 32 sit 3.0 to 3.4 µm off centre and the series
pairs about 26 µm off, as the next sections explain. ``signoff run signoff/cdac_array.toml`` passes
DRC (0 errors), LVS and the group_ratio row (0.063 to 0.075 units at the five corners) in 15 s
(run ``build/runs/lay_signoff5``).

Two departures from the plan were made on purpose. No separate VSS shield line is drawn. The
Metal5 plates lie between the TopMetal1 strips and the Metal4 tracks, and a VSS line in or under
the slits added 3 to 5 fF a side of top-plate parasitic. The series pairs sit as two adjacent
units at a column end, so that the middle node reaches the upper unit on a short Metal5 bar.
Placed point-symmetrically, the middle nodes had to cross the array and coupled about 13 fF to
other nets, and each pair came out at 0.245 units instead of 0.5.

Failures met while drawing:

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - DRC M3.d, 20 errors
     - trunks of nets with one track were 0.29 µm long
     - trunks of at least 0.6 µm plus via margins
   * - DRC M1.c1 at the substrate ties
     - 5 by 5 contacts flush with the Metal1 edge
     - 4 by 4 contacts with 0.18 µm enclosure
   * - row 0 needed more than eight tracks
     - pair and middle-node points crowded the end rows
     - points split by half to the nearer trunk side, one join track a net
   * - pairs at 0.245 units
     - middle nodes routed through tracks and trunks
     - pairs on adjacent slots, middle node on Metal5 beside the unit
   * - every coupling went to a floating node
     - no substrate tie, so Magic left the substrate floating in the subcircuit
     - ptap stacks to the VSS frame
   * - a group of 32 at +0.3 units
     - the floating middle nodes couple about 1.6 fF each to neighbouring plates of one group
     - the plates beside each middle node spread over eight groups

Extracted unit and the Cp definition
------------------------------------

The extracted unit is 6.63 fF against the model's 6.32 fF at tt, because each strip couples
about 0.29 fF to its own unit's plate margin. That capacitance is switched with the unit, so
``cdac_cp`` now takes the top-plate parasitic as the top plate's total capacitance less the
switched capacitance of its groups, and α as the switched share. On the schematic both
definitions agree (809.0 fF switched, 128 × 6.32 fF). Counting the strip coupling as parasitic
would read about 40 fF higher.

Top-plate parasitic of the extracted array
------------------------------------------

On the extracted array the P side misses the 30 fF budget at every corner. Three attempts were
recorded (``cdac_cp`` at tt unless stated):

.. list-table::
   :header-rows: 1

   * - attempt
     - P side
     - N side
     - run
   * - 1, pairs point-symmetric, middle nodes in the tracks
     - 28.62 fF
     - 39.70 fF
     - ``build/runs/lay_cp_tt`` (folder reused by attempt 2)
   * - 2, pairs on adjacent slots at the column ends
     - 38.16 fF
     - 26.96 fF
     - ``build/runs/lay_cp_tt2``
   * - 3, ring rows moved from 6.7 to 10 µm off the last unit rows
     - 35.69 to 35.99 fF
     - 25.71 to 25.88 fF
     - ``build/runs/lay_cp3_<corner>``, five corners

The schematic without wire loads gives 17.91 and 18.00 fF (``lay_cp_schem_tt``), and the array
alone adds 19.2 fF on the P side and 11.3 fF on the N side. Every P strip that faces a gap or the
ring instead of another plate of its own side loses 0.9 to 1.5 fF to the substrate and VSS, the
66 µm TOPP bar costs about 5 fF, the P to N coupling across the two boundary gaps 2.4 fF and
the strip ends about 0.3 fF each. Widening or closing the gaps from 0 to 10 µm moves that
coupling between the other side, VSS and the substrate without reducing it. A placement that
meets the budget needs the outer side's strips to end on its own plates with no long join, for
example the P side as a ring of row strips around a centre N block. top_plate_parasitic stays
pending with 35.99 fF (ss_hot) as its best figure on the extracted array.

Comparator kickback
-------------------

``comparator_kickback`` puts the comparator on the converter's top-plate load: the real tgates
(sampled at 0.25 V common mode behind 500 Ω, then open), a 32-unit group a side on a real
driver3, the other 96 units of each side on VSS, and the top-plate routing of the core. It
integrates the positive VREF current over the reset and evaluation half cycles of one comparison
with both groups at VREF, and bisects the decision threshold with both groups at VREF and with
the N group at VSS or VCM.

Both mechanisms of the first cut's record are confirmed. Every reset draws what the evaluation
before it returned, and the drawn charge follows the top-plate common-mode step times Cu for
each unit held at VREF (tt: 19.1 mV × 6.32 fF × 64 = 7.73 fC against 7.89 fC measured). With one
side's group on VSS or VCM and the other's on VREF the threshold moves by -0.23 to -0.51 LSB,
while both sides alike give a shift within one bisection step of zero. The group behind the
0.5 µm VREF PMOS is pushed up by 7 mV, the one behind the VSS NMOS by 2.5 mV, so the top plates
differ by about 1.2 mV when the latch decides (tt). First cut, fast range:

.. list-table::
   :header-rows: 1

   * - corner
     - kick
     - charge a comparison
     - threshold shift
   * - tt
     - 19.10 mV
     - 7.886 fC (1.248 C·VREF²)
     - -0.332 LSB
   * - ss_hot
     - 13.85 mV
     - 6.275 fC (0.907)
     - -0.228 LSB
   * - ss_cold
     - 12.65 mV
     - 5.724 fC (0.827)
     - -0.275 LSB
   * - ff_cold
     - 25.87 mV
     - 9.659 fC (1.689)
     - -0.513 LSB
   * - ff_hot
     - 27.17 mV
     - 10.238 fC (1.789)
     - -0.441 LSB

Runs ``build/runs/kick_probe`` (tt) and ``kick_base``. The worst shift, at ff_cold, is the corner
of the +0.30 conversion that gave 672 instead of 670.

The kick is the input pair's channel charge, which forms as TAIL, XP and XN rise during
evaluation, and most of it builds after the latch has flipped (tt: 17.5 of 22.4 mV). A
compensating device that holds a channel in reset would add its whole gate to Cp, so the three
attempts stop the tail once either latch node has flipped (DONE, the NAND of the latch
inverters' outputs):

.. list-table::
   :header-rows: 1

   * - attempt
     - charge tt
     - charge ff_cold
     - noise ss_hot
     - offset tt, 3σ
     - delay ss_cold
   * - 1, PMOS 6 µm by 0.13 µm in series between the legs and TAIL
     - 4.590 fC
     - 5.500 fC
     - 0.129 LSB
     - -9.44 to 9.64 LSB
     - 9.46 ns
   * - 2, each leg's gate also takes DONE
     - 5.959 fC
     - 7.266 fC
     - 0.129 LSB
     - not run
     - 9.06 ns
   * - 3, PMOS header 12 µm by 0.13 µm above the legs
     - 5.462 fC
     - not run
     - not run
     - not run
     - 9.13 ns

Attempt 1 is kept, with the cut confined to the fast range (below). It takes 38 to 42% off the
charge of a comparison and costs 0.76 ns of decision time at ss_cold and 0.55 V common mode,
because the series device takes headroom from a pair that has almost none there. No attempt
moves the threshold shift, since the part of the kick that forms before the decision is
unchanged. The kept design, fast range:

.. list-table::
   :header-rows: 1

   * - corner
     - charge a comparison
     - worst threshold shift
   * - tt
     - 4.887 fC (0.773 C·VREF²)
     - -0.332 LSB
   * - ss_hot
     - 3.997 fC (0.577)
     - -0.223 LSB
   * - ss_cold
     - 3.996 fC (0.578)
     - -0.290 LSB
   * - ff_cold
     - 5.799 fC (1.014)
     - -0.524 LSB
   * - ff_hot
     - 5.951 fC (1.040)
     - -0.425 LSB

Runs ``b_kick`` and ``b_kick_rest``. Both figures are now project rows in the fast range
(comparator_kickback at most 1.2 C·VREF², comparator_kick_threshold within ±0.75 LSB). The kept
design gives 0.129 LSB of noise at ss_hot, 9.48 ns (fast) and 51.7 ns (low-power) at ss_cold, an
offset of -6.27 to 7.20 LSB at 3σ of 30 samples at tt in the fast range, and 23.0 to 23.5 fF of
schematic Cp. With main's sequence and driver at the time, convert at ff_cold in the fast range
gave 671 for +0.30 and 0.894 LSB (run ``b_conv_ffc_f1``), and the bit cycles of +0.90 at tt drew
23.6 C·VREF² against 29.7 before.

Small inputs were run once on a scratch copy of comparator_speed (run ``build/runs/f3_small``).
At 0.05 LSB every comparison decided the right way, in at most 9.95 ns at ss_cold and 2.73 ns at
ff_hot. At 1 µV some comparisons kept the previous decision, which costs at most 0.0005 LSB.
Whether DONE pulses exactly once in each evaluation at such inputs was not checked.

Crowbar current in the low-power range
--------------------------------------

With the cut in both ranges, comparator_speed drew 1812 fJ a comparison in the low-power range at
tt and 17652 fJ at ff_hot, against 276 and 690 fJ before (runs ``a1_speed_f0``,
``x_cmp_speed``). The narrow leg decides slowly, so at the cut XP, XN and TAIL are only near
0.65 V. The winning latch node shares their charge, sits near 0.6 V and holds the latch inverters
in crowbar conduction for the rest of the 300 ns evaluation. The cut is now gated by FAST, so the
low-power range works as the first cut did (175 to 771 fJ).

The first gate for the cut was one sg13g2_and2_1, and the cdac_cp operating point failed at
ss_cold with it. The gate is now a NAND2 and an inverter, which gives 23.00 fF there.

Offset over common mode
-----------------------

``comparator_offset`` bisects each fixed-seed sample at 0, 0.25 and 0.5 V common mode, prints
the three offsets and their change from 0.5 V to 0 V, and gives the row the one of largest
magnitude. First cut at tt, 30 samples (run ``off_base``):

.. list-table::
   :header-rows: 1

   * - range
     - σ at 0 V
     - σ at 0.25 V
     - σ at 0.5 V
     - σ of the change
     - row, 3σ
   * - fast
     - 3.05 LSB
     - 1.23 LSB
     - 0.96 LSB
     - 2.49 LSB
     - -9.73 to 8.54 LSB
   * - low-power
     - 1.76 LSB
     - 0.85 LSB
     - 0.83 LSB
     - 1.35 LSB
     - -5.74 to 4.95 LSB

The worst common mode is 0 V in 28 of 30 samples (fast) and 24 of 30 (low-power), where the pair
has the most overdrive and the least gain ahead of the latch. Where the converter compares
(0.26 to 0.5 V) the sigma is 1.6 to 2.3 mV, inside the plan's 2.5 mV. The row now takes about
51 CPU-minutes at tt, three times the single common mode. A print step of period/300 in place of
0.2 ns was three times faster, but one sample stopped with "Timestep too small" at the clock
buffer and others moved by up to 0.09 LSB (run ``off_step``), so 0.2 ns stays.

Corner crossings
----------------

Each block's shortest bench was run once, outside CI, at ff with 1.08 V and 85 C and passives at
wcs, and at ss with 1.32 V and -40 C and passives at bcs. The corners live in
``crossings.toml``, which includes the sign-off configuration and is not under ``signoff/``
(``make crossings`` runs them again).

.. list-table::
   :header-rows: 1

   * - bench
     - ff, 1.08 V, 85 C
     - ss, 1.32 V, -40 C
     - budget
   * - tgate_settle
     - 0.0059 LSB
     - 0.0037 LSB
     - 0.25 LSB
   * - tgate_droop
     - 0.917 LSB, missed
     - 0.084 LSB
     - 0.25 LSB
   * - cdac_cp (schematic array)
     - 23.79 fF
     - 22.75 fF
     - 30 fF
   * - comparator_speed, fast
     - 4.21 ns
     - 2.66 ns
     - 10 ns
   * - comparator_speed, low-power
     - 29.5 ns
     - 18.3 ns
     - 250 ns
   * - comparator_noise
     - 0.136 LSB
     - 0.105 LSB
     - 0.3 LSB
   * - driver3_settle
     - 5.3e-5 LSB
     - 2.7e-4 LSB
     - 0.1 LSB
   * - driver3_gap
     - 0.069 ns
     - 0.059 ns
     - 0 ns

Runs ``x_tgate``, ``bx_cdac``, ``bx_cmp_speed``, ``bx_cmp_noise`` (comparator, tgate and array
tree) and ``cross_settle_*``, ``cross_overlap_*`` (driver3 tree). On the extracted array with
the balance capacitor (see below) cdac_cp gives 36.2 to 38.1 fF and a balance within 1.23 fF at
the two crossings (run ``build/runs/bal_cp_cross``). Only tgate_droop misses, as it
does at ff_hot, and it stays pending with the same cause. At 45% and 55% clock duty at 16 MHz the
fast-range decision takes 9.46 to 9.48 ns at ss_cold and at most 4.20 ns at the other corners and
crossings (``comparator_speed_duty``, runs ``x_cmp_duty`` and ``bx_cmp_duty``). The locked deck
cannot take the duty from ``--at``, because its own ``.param`` lines override the ones that
signoff writes, so the duty runs use a copy of the deck. The whole converter at ss_cold in the
fast range at 45% and 55% duty gave the codes of 50% (runs ``duty45_ss_cold_f1`` and
``duty55_ss_cold_f1``, scratch copies of the deck and harness). cdac_cp was not rerun at the
crossings on the extracted array.

Bottom-plate coupling of the drawn array
----------------------------------------

The first drawing passed DRC, LVS and group_ratio, but its Metal4 tracks ran the full width of
the array directly under the Metal5 plates of other groups. Its extraction held 1502.6 fF between
bottom nets, as much as the array's MIM, and 412.9 fF on BP0 alone. Every time a group moved
while a coupled group stayed, VREF charged that coupling, and the whole converter drew 202.4
C·VREF² at -0.90 at tt against 79.4 on the schematic array (run ``build/runs/int1_tt_f1``). Three
attempts followed (totals summed from ``signoff extract`` over every capacitor that is not a MIM
device):

.. list-table::
   :header-rows: 1

   * - drawing
     - bottom to bottom
     - bottom to VSS
     - bottom to top plates
     - largest net
     - run
   * - first drawing
     - 1502.6 fF
     - 144.3 fF
     - 77.3 fF
     - BP0, 412.9 fF
     - ``int1_tt_f1``
   * - 1, each half row to its own trunk, tracks on Metal2 and Metal4, joins outside the frame
     - 822.2 fF
     - 266.4 fF
     - 75.4 fF
     - BN0, 208.4 fF
     - ``lay2_a1_array_c``
   * - 2, trunk pitch 0.84 µm, busiest nets nearest the array
     - 677.8 fF
     - 289.8 fF
     - 75.4 fF
     - BN0, 197.4 fF
     - ``lay2_a2_array``
   * - 3, tracks alternating between Metal2 and Metal3, trunks joined across the row
     - 549.1 fF
     - 259.8 fF
     - 75.2 fF
     - BN0, 164.6 fF
     - ``lay2_final_array``

About 230 fF of what remains is between neighbouring Metal5 plates at the 0.21 µm space, which
sets the top-plate parasitic as well and was kept. ``cdac_ratio`` now prints the largest bottom
net's capacitance to everything but its own top plate: 60.78 units for the first drawing and
23.31 (BN0, tt), 21.37 (ss) and 25.64 (ff) for the third, without a row. group_ratio stays at
0.065 to 0.071 units. The array grew from 111.3 µm by 81.4 µm to 132.3 µm by 87.9 µm.

The whole converter at tt in the fast range then draws 90.3 to 136.7 C·VREF² a conversion (mean
107.6, from 157.4), with error_lsb 1.058 and the two mismatch samples at 0.809 and 0.592 LSB
(run ``lay2_a3_convert``). The bottom-plate wiring is still about 0.7 Cu a unit on the largest
group, so the extracted array draws about 1.7 times the schematic array's energy.

Top-plate balance
-----------------

With the P side's parasitic about 10.7 fF above the N side's, the two sides had different α, so
every step from cycle 4 on, made on the lower side with its own α, met the steps of cycles 2 and 3
with a gap. The review of the changed plan (R18 of the design review) worked this out as missing
codes 512 and 767 and ±1.72 LSB of DNL with no mismatch at all. falsar_core now carries a
cap_cmim of 2.6 µm by 2.6 µm from TOPN to VSS, which brings both sides to 36.2 to 38.1 fF. The
difference is -0.81 to 1.11 fF at tt, ss_hot and ff_cold (run ``build/runs/bal_cp``) and within
1.23 fF at the two crossings (``bal_cp_cross``), held by the top_plate_balance row within
±1.7 fF. The wiring difference does not move with the corner while the balance capacitor follows
the MIM corner, which sets that spread. Both sides now miss the 30 fF budget, which stays
pending.

Whole converter on the extracted array
--------------------------------------

The sign-off run of the integrated design (``signoff run signoff/falsar.toml -j 7 --out
build/signoff_s1``: two-step return, new branch, 32-device driver3, comparator with the tail cut,
drawn array with the balance capacitor) gives, for the eight inputs:

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - error_lsb
     - gain error
     - offset
     - VREF energy, mean
     - CPU time
   * - tt
     - fast
     - 0.846
     - 0.206%
     - -0.496 LSB
     - 104.2 C·VREF²
     - 590 s
   * - tt
     - low-power
     - 0.715
     - 0.289%
     - -0.625 LSB
     - 108.2
     - 607 s
   * - ss_hot
     - fast
     - 0.760
     - 0.133%
     - -0.591 LSB
     - 98.0
     - 551 s
   * - ss_hot
     - low-power
     - 0.502
     - 0.229%
     - -0.847 LSB
     - 100.7
     - 595 s
   * - ss_cold
     - fast
     - 0.631
     - 0.186%
     - -0.721 LSB
     - 99.0
     - 641 s
   * - ss_cold
     - low-power
     - 0.502
     - 0.212%
     - -0.847 LSB
     - 100.9
     - 629 s
   * - ff_cold
     - fast
     - 0.505
     - 0.260%
     - -0.405 LSB
     - 112.0
     - 602 s
   * - ff_cold
     - low-power
     - 0.791
     - 0.399%
     - -0.537 LSB
     - 117.6
     - 644 s
   * - ff_hot
     - fast
     - 0.405
     - 0.334%
     - -0.533 LSB
     - 113.3
     - 580 s
   * - ff_hot
     - low-power
     - 0.916
     - 0.443%
     - -0.412 LSB
     - 130.6
     - 607 s

DOUT matches the decisions in every conversion, the settled top plates stay between -0.045 and
0.976 V, and the sampled error is at most 0.033 LSB. The two mismatch samples at tt give 0.725
and 0.846 LSB. Before the balance capacitor and the rerouted tracks, the same design gave 1.091 LSB
at ff_cold in the fast range (run ``build/runs/int2_ff_cold_f1``, stopped after its nominal
conversion), and the schematic array 0.607 LSB there. The CPU times were taken with seven runs
at once. On the extracted array the transient took 9.2 to 10.7 minutes, against 9.6 and 10.3 on
the schematic array at tt under lighter load, so extraction adds little to the run time: the
extracted array holds only capacitors, about 860 of them.

Mismatch runs of the whole converter
------------------------------------

The convert_mismatch row runs the eight inputs at tt in the fast range with the kit's transistor
and cap_cmim mismatch, every unit its own draw. The sign-off command takes no mismatch row with
fewer than two samples, so CI runs two fixed seeds. ``make mismatch`` runs further seeds, two
samples each:

.. list-table::
   :header-rows: 1

   * - seed
     - error_lsb
     - gain error
     - offset
     - run
   * - CI samples 1 and 2
     - 0.725, 0.846 LSB
     - not printed by the row
     - not printed by the row
     - ``build/signoff_s1``
   * - 2, samples 1 and 2
     - 0.548, 0.606 LSB
     - 0.221%, 0.114%
     - -1.371, -0.738 LSB
     - ``build/mismatch/seed_2``

Every sample holds the 2 LSB limit, and none has failed. Six samples bound the yield only
loosely (R21 of the design review), so the yield claim waits for the model's Monte Carlo.
Seeds 3 and 4 of the target were not run.

Wide-metal spacing of the array plates
--------------------------------------

The own rule script (``make rules``) found 518 places on the drawn array where two Metal5
plates of 3.2 µm face each other at 0.21 µm over a 3.2 µm run. The rule for a line wider than
0.39 µm on Metal2 to Metal5 asks for 0.24 µm over a run above 1 µm. The unit pitch of 3.41 µm
had been chosen from the plain Metal5 space. The kit's deck, as the sign-off command runs it,
reported no item on that layout. A two-plate test layout with 3.2 µm plates at 0.21 µm gives no
M5.e item from it either, while a 0.5 µm Metal2 line beside a 0.2 µm line at 0.2 µm gives
M2.e, so the kit's check appears to miss the case where both lines are wide. The script keeps
that case as a test.

The pitch is now 3.44 µm, and the Metal5 bar that carries each series pair's middle node moved
out by 0.03 µm with its TopVia1 and TopMetal1 tab. The script then counts no violation, the
array's DRC and LVS pass, and group_ratio and half_ratio give 0.054 to 0.065 and 0.037 to
0.044 units (run ``build/runs/arr_pitch``). The array grew by 0.48 µm in each direction.

Logic bench held the logic unreset
----------------------------------

The first run of ``tb/logic_bench.sv`` counted 32 failures, every group moving while SAMPLE was
high at 31.25 ns. RST_N was declared with an initial value of 0, which Icarus sets without a
falling edge, so sar_ctrl stayed unreset until its first clock edge. RST_N now starts unknown and
is driven low at time 0.

The bench was checked against slips made by hand on a scratch copy of ``rtl/sar_ctrl.sv``, one
run each: the planted index slip of the differing-bits branch (1097 failures), DRDY one cycle
late (4570), every L-half group through VCM in the return (7160), DOUT loaded one cycle early
(4449) and the second return step also taken in cycle 14 (31459). Removing DOUT from the
asynchronous reset gave 10 unknown output bits in the reset test. The bench runs the clock at
50 % duty only.

Logic flow
----------

Failures met while ``flow/`` was brought up on the stock flow for ihp-sg13g2:

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - STA-0110 in the timing script
     - ``set_timing_derate`` takes -early or -late, not both
     - two commands
   * - slack printed as 0.0000
     - the slack command used returns seconds
     - ``worst_slack -max`` and ``-min``, in ns
   * - ORD-2010 in the power script
     - openroad's ``read_verilog`` needs the technology LEF
     - the power script runs in sta
   * - 80 pin activities annotated of the routed netlist
     - an RTL dump names only the ports of the routed netlist
     - the logic bench runs around the routed netlist and dumps every net
   * - root clock buffer driving 16 leaves against the Liberty limit of 8
     - at CTS_BUF_DISTANCE 100 the 212 µm die gave the root no extra level
     - CTS_BUF_DISTANCE 50
   * - clock tree of 60 µW at 16 MHz
     - the default buffer list gave buf_16 leaves
     - CTS_BUF_LIST of buf_1 to buf_4 (25 µW)

The GDS that the flow writes has its pins on datatype 2 with their labels on datatype 25, and
every pin shape also on datatype 0, so no copy is needed before KLayout reads it. KLayout's DRC
and LVS of the routed GDS, an equivalence check of the routed netlist against the RTL and a
timing-annotated gate-level simulation were not run. The routed netlist passed the logic bench
in Icarus at both rates, with no failure.

Model against the transistors
-----------------------------

``model/falsar.py`` takes its parameters from block runs that the model bench (``model/bench.py``)
makes at the corner: Cu, the group ratios and each group's bottom-plate wiring from
``cdac_ratio``, Cp of each side from ``cdac_cp``, the driver's extra VREF charge a transition
from ``driver3_charge``, the kickback charge a comparison from ``comparator_kickback``, the
offset at 0, 0.25 and 0.5 V common mode from ``comparator_offset`` (one nominal sample) and the
noise from ``comparator_noise``. The bench then runs the nine-conversion transient once on the
extracted array and once on the schematic array and compares the eight codes and energies.

The model_agreement row asks for the codes of the eight inputs within 1 LSB. Attempts, all at
tt in the fast range on the extracted array, against the transistors' codes 26 187 376 508 513
673 862 997:

.. list-table::
   :header-rows: 1

   * - attempt
     - model codes
     - largest difference
     - runs
   * - 1, Cp from the charge injection of ``cdac_cp``
     - 30 191 378 509 514 672 859 992
     - 5 LSB
     - ``build/runs/model_tt1``
   * - 2, with the two top plates' coupling and each bottom plate's coupling to the other top plate
     - 27 188 377 509 513 673 861 995
     - 2 LSB
     - block logs of ``build/runs/model_tt1`` with ``build/runs/step1`` and ``build/runs/ratio_cross``
   * - 3, as 2, with the kickback threshold shift of ``comparator_kickback`` added group by group
     - 28 189 377 509 513 672 860 994
     - 3 LSB
     - as attempt 2

On the schematic array attempt 1 already agrees within 1 LSB (37 194 379 508 512 669 853 986
against 36 193 379 508 512 670 854 987, run ``build/runs/conv1``). On the extracted array the
transient's first DAC step is 473.8 mV when the N side switches and 476.9 mV when the P side
does, against 479 mV from Cp. A step of one L half through its drivers in the core
(``benches/cdac_step.sp``, run ``build/runs/step1``) moves the other top plate by 2.6 mV (P
switching) and 3.7 mV (N switching), which the charge injection of ``cdac_cp`` cannot see. The
ratio bench now also measures each bottom plate's coupling to the other side's top plate: the
N side's bottom-plate tracks, which pass under the P columns to the trunks, couple 1.35 fF from
its L half to TOPP and 0.60 fF from its group of 32, while the P side's L half couples 0.16 fF to
TOPN. What the step leaves beyond that is the coupling of the two top plates themselves, about
4 fF. Attempt 2 models both.

Attempt 3 adds the threshold shift that ``comparator_kickback`` measures with one N group of
32 units off VREF (-0.33 LSB at tt), superposed for every unit that the two sides hold at
different levels. It moved the codes away from the transistors. The same term with the
opposite sign gives 26 187 376 509 513 673 862 997, within 1 LSB, so the converter's
kickback does depend on the groups' levels, but the one-group block run does not give its sign
or its superposition. Fitting the sign to the transient would tune the model to the figure that
it is compared with, so the model keeps attempt 2 and model_agreement stays pending.

Reference energy by part
------------------------

The model bench prints the whole-conversion energy as each charge is added in turn. At tt in the
fast range on the extracted array (signoff run ``build/signoff_s2``, mean over all 1024 codes):

.. list-table::
   :header-rows: 1

   * - part
     - C·VREF²
   * - capacitors, with the measured Cp (5.6 Cu a side) and group ratios
     - 39.6
   * - bottom-plate wiring of the drawn array
     - 35.4
   * - drivers, beyond their capacitors' own charge
     - 6.3
   * - comparator kickback into the groups held at VREF
     - 8.1
   * - whole conversion
     - 89.5

The capacitors alone draw what the plan's ideal count gives (39.1 with the paper's order and 39.5
with this order, at 3.6 Cu of Cp). The bit cycles draw 24.5 and the return to track 65.0, so the
return holds most of the bottom-plate wiring's share, because it lifts whole halves back to VREF.
The paper's order draws 94.5 on the same parameters. reference_energy stays out of reach by
analysis: the higher side's L half alone costs at least 16.4 in the return.

Seam of the drawn array
-----------------------

On the extracted array the model gives a largest rms DNL of 0.39 to 0.58 LSB and INL of 0.33 to
0.40 LSB at 1% unit sigma, against 0.166 and 0.189 on ideal capacitors (signoff run
``build/signoff_s2``). Without mismatch, the drawn array alone gives -0.46 LSB of DNL at code 511
and -0.38 at code 256. Leaving out each bottom plate's coupling to the other side's top plate
brings the largest systematic DNL to 0.17 LSB. The N side's bottom-plate tracks run under the P
columns to the trunks at the array's sides, and its L half couples 1.35 fF to TOPP against 0.16 fF
from the P side's L half to TOPN, so the step that decides code 511 differs by about 0.3% between
the two sides. A fix shields the N tracks under the P columns or brings them out between the two
N column groups. It changes the array's routing and was not drawn. The rows stay pending.

Logic power
-----------

The routed sar_ctrl drew 137.2 µW at 16 MHz and 13.8 µW at 1.6 MHz with every register on the
free-running clock, against the plan's 60 µW and 6 µW. Each of its 96 flip-flops drew about
0.94 µW from its clock pin alone at 16 MHz, and 95 to 97% of their clock edges found them holding
still. Attempts (``make power-report``, the logic bench around the routed netlist, typical
Liberty):

.. list-table::
   :header-rows: 1

   * - attempt
     - 16 MHz
     - 1.6 MHz
   * - clock tree from buf_1 to buf_4 instead of the default list
     - 131.5 µW
     - 13.3 µW
   * - eight latch-based clock gates (each side's M and L halves of the driver levels, the
       decisions in two groups, DOUT, the sequence flags), mapped to sg13g2_lgcp_1
     - 67.8 µW
     - 6.9 µW
   * - the same with the tree built without latency-balancing delay buffers
     - 58.2 µW
     - 5.95 µW

The first gated version left one side's M half unknown in the co-simulated converter, whose
harness holds RST_N low from time zero with no falling edge, so the gated registers saw no clock
while in reset. Every gate is now open until the reset synchroniser releases. ``make equiv``
proves the gated RTL equal to the ungated one on every output with SymbiYosys (latches and gates
modelled as drawn) and compares both in Icarus from a start in reset. The power at 1.6 MHz is
0.05 µW inside its budget. The flip-flops' clock pin carries state-dependent power groups and one
unconditional group with the same values, which OpenSTA adds on top. Without that group the
logic would read about half as much. The reports use the Liberty as it is.

Time step at ff_hot in the fast range
-------------------------------------

The offset bench, run by the model bench at every corner, stopped in one bisection at ff_hot in
the fast range with "timestep too small" at the clock buffer's internal node on the clock edge
(run ``build/runs/off_ffh``). A step of at most a 500th of the period passes there (run
``build/runs/off_fix_ffh``) and gives the same offsets at tt within the bisection's 0.03 LSB
(run ``build/runs/off_fix_tt``). In the CI run of 2026-12-25 (13:09) the same bound stopped four
of the thirty mismatch samples in the low-power range at tt, at the clock driver's node, where
the unbounded step had passed all thirty before. The bound now holds in the fast range only
(runs ``build/runs/off_fix2_ffh`` at ff_hot and ``build/runs/off_row2``, whose thirty low-power samples at tt give the figures of the unbounded runs).

The whole converter on the redrawn array stopped the same way at ff_hot in the fast range, at
4.565 µs, on the first comparison of the fifth conversion (signoff run ``build/signoff_s2``), so
dc_error had no figure there. A step of at most a 16th of the period, where it was an 8th,
converts all eight inputs there with an error of 0.405 LSB in 801 s of CPU (run
``build/runs/convv2``). A tighter relative tolerance (5e-5) was started as the other candidate
and stopped unfinished when the first one passed. With the new step the CI run of 2026-12-25
(13:09) stopped the same way at ff_cold in the low-power range at 19.39 µs, on comparison 7 of
the second conversion, while ff_hot in the fast range and the other corners converted. Each
failure falls on a comparator clock edge, and no step bound found so far passes every corner.
dc_error, convert_gain, convert_offset and convert_dout stand in ``signoff/pending`` with their
figures from the corners that converted.

Mirrored halves of the drawn array
----------------------------------

``tools/draw_cdac.py`` now draws the array as two halves mirrored about the comparator's axis,
the P side left of it and the N side right of it, each 16 columns by 8 rows of its own side's
units inside its own ring of dummies on a Metal5 VSS frame. The rows hold the groups as runs
(``ROWS_DRAWN`` in the script): the groups of 32 and 16 in full half-rows, the smaller groups in
the two centre rows, every group point-symmetric about the half's centre except the two lone
units, which sit 2.6 µm off it on the diagonal. The series pairs stand in a row of their own above
and below the block. Every track of a side runs under that side's own rows to Metal3 trunks on
the outer edge, where its drivers are, and the top plate is a TopMetal1 grid over the half's own
units. The extraction holds 160.3 fF between bottom nets (none between the two sides),
146.7 fF from bottom nets to VSS and no coupling from a bottom net to the other side's top
plate, against 549, 188 and 264 fF for the first drawing. The top-plate balance capacitor is
gone from ``falsar_core``.

The bottom-plate wiring's share of the model's reference energy at tt was computed with
``model/falsar.py`` (``energy_parts``) from the parameters of the model bench's tt run of the
tree before the redraw, with Cu, the group ratios, the couplings and the wire figures of each
drawing's ``cdac_ratio`` run at tt put in, and Cp at 29.5 fF a side. Systematic DNL and INL are
the same model's transitions on that array with no mismatch, noise or offset. A group of the L
half costs about five times as much wiring energy per fF as one of the M half, because the L half
returns to VREF in every conversion.

.. list-table::
   :header-rows: 1

   * - drawing
     - wiring, C·VREF²
     - DNL, INL (LSB)
     - top-plate parasitic
     - run
   * - 1, rows at the 3.44 µm pitch, a full grid, tracks under their own rows
     - 16.90
     - 0.066, 0.147
     - 28.79 to 29.32 fF
     - ``build/runs/arr_a2``, ``build/runs/cp_a2``
   * - 2, the centre rows' long tracks moved to the next rows on Metal4 jogs
     - 16.15
     - 0.068, 0.153
     - not run
     - ``build/runs/arr_a3``
   * - 3, rows at a 3.8 µm pitch, dummy columns 6 µm out, a grid line on every other column
     - 13.10
     - 0.049, 0.127
     - 30.02 (tt) and 30.07 fF (ss_hot)
     - ``build/runs/arr_a7``, ``build/runs/cp_a7``
   * - 4, a Metal2 plate of the pair's bottom net under each middle plate, the pair units
       given the grid's arms
     - 13.30
     - 0.049, 0.123
     - 29.17 to 29.70 fF
     - ``build/runs/arr_final2``, ``build/runs/cp_final2``

Failures met on the way:

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - groups 4, 5 and 13 up to 0.023 units high, INL 0.166 LSB
     - a single TopMetal1 spine over the gap between the centre columns covered the plate margins
       of the lone units and the groups of 2, which sit there
     - the grid covers every unit alike, and every group but the lone units has half its units on
       a column line
   * - TopMetal1 notch (TM1.b) at the two holes
     - grid lines ending half a gap past the plates on both sides of a hole's corner
     - ends beside a hole stop 0.3 µm short
   * - series pairs at 0.471 and 0.487 units, INL 0.15 LSB from them alone
     - the pair units had a bare pad where the block's units have grid arms over the plate margin
     - arms over the pair units wherever no other TopMetal1 lies
   * - the groups of 32 0.017 units low with only the rows of different groups spaced apart
     - the units beside a wider gap saw more of the grid's fringe than those of the outer rows
     - every row at the same 3.8 µm pitch
   * - top-plate parasitic 30.07 fF at ss_hot (attempt 3)
     - the middle node's coupling to the substrate, which a series pair turns into top-plate
       parasitic, and the upper units' extra arms
     - the Metal2 plate under each middle plate, no extra arms on the upper units; a plate that
       also covered the gap to the lower unit brought the parasitic lower but raised the pairs to
       0.527 units and INL to 0.285 LSB (``build/runs/arr_a9``)

On the fourth drawing ``signoff run signoff/cdac_array.toml -j 2 --out build/runs/arr_final2``
passes DRC, LVS, group_ratio (0.012 to 0.014 units), half_ratio (0.0014 to 0.0017 units) and
top_plate_coupling (0.0045 to 0.0048 fF, the two top plates; no bottom net reaches the other
side's top plate above 0.0001 fF), and the planted fault is caught by LVS. ``signoff sim
signoff/falsar.toml cdac_cp --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out
build/runs/cp_final2`` gives a top-plate parasitic of 29.17 to 29.70 fF a side (ss_hot the
largest) and a difference between the sides of -0.168 to -0.004 fF with no balance capacitor,
so top_plate_balance now holds the sides within 0.5 fF. With each side's own Cp at tt the model
gives 0.049 LSB of DNL and 0.127 LSB of INL on the drawn array without mismatch, 13.30 C·VREF² of
wiring energy in 67.1, and 0.176 and 0.196 LSB of rms DNL and INL at 1% unit sigma. These are
figures of ``model/falsar.py`` on the parameters named above, not of a model bench run. The
series pairs come out at 0.489 and 0.503 units. The array is 168.1 µm by 62.1 µm with its trunks.

The planted fault that hung the balance capacitor on the wrong side went with the capacitor.
Its place is taken by ``top_wire_side``, which enters the P side's estimated top-plate wire to
the comparator as 30 fF instead of 3 fF. In a patched copy of the tree ``cdac_cp`` at ss_hot
gives 56.68 fF on the P side and a difference of 26.99 fF between the sides, and
``model/falsar.py`` with the mirrored array's tt figures and Cp of 56.5 and 29.5 fF gives an SNDR
of 50.0 dB against 60.0 dB with both sides at 29.5 fF. The fault's own run, the model bench at
ss_hot with and without the patch, was not made.

Coupling between the top plates measured in the wrong state
-----------------------------------------------------------

The first model bench runs on the mirrored array gave an rms DNL of 0.302 LSB at ff_hot and
0.232 at ss_hot against 0.176 at tt, with a systematic DNL without mismatch of 0.236 LSB at
ff_hot (run ``build/runs/model_arr``). The array is symmetric, but the coupling of each side's
L-half step onto the other top plate, which ``benches/cdac_step.sp`` measures in the whole core,
came out 2.5 times larger for P than for N at ff_hot (1.61 mV against 0.64 mV on a 0.48 V
step). The model turns such a difference into a difference of α between the sides, and so into
wide and narrow codes at the seams. The bench stepped P first and N 90 ns later. The other plate
follows a step partly through the comparator's tail node, which floats while the comparator is
in reset, and P's step left that node discharged for N's. Returning P's L half before N's step
did not help (1.57 mV against 0.68 mV, run ``build/runs/model_step2``), because nothing
recharges the tail node in reset. The bench now runs twice, P stepping in the first run and N in
the second, each from the same state, and takes the other plate's drift over an equal window
before the step off its move. Both sides then give 1.57 mV at ff_hot and 0.77 mV at tt, rms DNL
is 0.178 LSB at ff_hot and 0.176 at tt, and the systematic DNL and INL of the drawn array are
0.055 and 0.142 LSB at ff_hot, 0.051 and 0.135 at tt (run ``build/runs/model_step3``).

Time step stops at the comparator's decision
--------------------------------------------

The stopped conversions were rerun alone from hand copies of the sign-off deck, stopping shortly
after the failure and saving every node from the clock edge before it (``build/runs/ts_probe1``
for ff_cold in the low-power range at a 16th of the period, ``build/runs/ts_probe2`` for ff_hot
in the fast range at an 8th). Both stop exactly as in CI, at 19.3876 µs and 4.56545 µs.
``make timestep-case`` runs the same two windows through signoff with the present bench
(``benches/timestep_case.sp``, every node written to ``timestep_case.raw``). With the mend
below and the convert deck's present truncation setting both pass their stop, to 19.39 µs in
126 s and to 4.57 µs in 277 s of CPU (``build/timestep/case_ff_cold_f0``,
``build/timestep/case_ff_hot_f1``).

The step in the message is the last cut, not a breakpoint. ngspice sets the smallest step to
1e-11 of the step bound, 3.906e-19 s at a 16th of the 625 ns period and 7.8125e-20 s at an 8th of
62.5 ns, and divides the step by 8 when a Newton iteration fails. The two messages give
4.88281e-20 s and 9.76563e-21 s, one eighth of each, so the last attempt was a Newton failure at
the smallest step. A breakpoint cut can't give that step: XSPICE clears permanent breakpoints
closer than ten smallest steps to the present time, and a code model can't set a temporary one
that close either. With ``set ngdebug`` the same run prints "non-convergence, node vref is nan"
(``build/runs/ts_probe3``). The Newton solution had become NaN, and ngspice's convergence test
returns on a NaN before it records a node, which is why the cause is unrecorded. About 1160
iterations went into the last time point, so the step shrank over many failed attempts.

No logic event falls there. In both cases the last accepted points sit on the comparator's
decision: the latch node DP has reached the threshold of its inverter (0.653 V and 0.721 V), DPB
is falling at 0.4 V/ns and faster, and the NAND output latch (DECP, DECN) has just begun to flip.
The clock had its last edge 12.6 ns and 2.5 ns before, DECP_BUF is still at VDD, no logic output
moves and no bridge input is near its threshold. The low-power case's last accepted steps
were 0.78 ns and 0.44 ns, long against the flip of the output latch. The kit's PSP103
(``psp103.va``) has no Newton voltage limiting, and ngspice's OSDI load evaluates every iteration at
the previous iterate, which after a failed attempt is that attempt's last one (as far as the
public source of ``osdiload.c`` and ``dctran.c`` shows). Once an iterate across
the flip runs off to NaN, every shorter retry starts from it and fails the same way, down to the
smallest step. Which attempt first meets the near-singular latch depends on the whole step
history, which is why a change of the step bound only moved the stop between corners.

Any small change to the run passes the same window: trapezoidal integration (the flip then falls
inside one 312 ps step and converges), 10 fF on DECP and DECN, or bridge thresholds 0.3 and 0.7 of
VDD (runs ``build/runs/ts_e1_trap``, ``ts_e2_load``, ``ts_e3_split``). A change that passes
this window does not show a cause by itself, so the mend was chosen where the mechanism is and
then run at both corners and three step bounds (below). The output latch's nodes are DECP and
DECN, which leave the core for the logic, and the harness gave them no wiring. They now carry
10 fF each to VSS (100 µm of Metal2 at 0.1 fF/µm, typed out by ``tools/gen_harness.py``). That
is about twice the node capacitance that the latch had from its own gates and the decision
buffers, so its flip spreads over several time steps, which the truncation error control follows
(``ts_e2_load``: steps of 7 to 76 ps through the flip, where the unloaded run's last accepted step
before it was 0.44 ns). The comparator itself would be the better place: a capacitance on DPB and DNB, or inverters between the latch and the output NAND latch
sized so that it can't flip faster than DP rises. cells/comparator.spice was not changed here.

Convert transient at three step bounds
--------------------------------------

``make timestep-bounds`` runs the convert deck (as ``benches/convert_step.sp``, with the step
bound and the number of conversions as parameters) at the two corners that stopped, at a step
bound of an 8th, a 16th and a 40th of the clock period. Without the wiring on DECP and DECN, ff_cold
in the low-power range stopped at 19.3876 µs at a 16th (``build/runs/ts_ffc0_base``) and ff_hot in
the fast range at 4.56545 µs at an 8th (``build/runs/ts_probe2``). With it:

.. list-table::
   :header-rows: 1

   * - corner, range
     - step bound
     - result
     - error_lsb
     - codes of the eight inputs
     - CPU time
     - run under ``build/``
   * - ff_cold, low-power
     - 1/8
     - converted
     - 1.015
     - 22 185 375 508 513 675 864 1000
     - 720 s
     - ``timestep/bounds_ff_cold_f0_s8``
   * - ff_cold, low-power
     - 1/16
     - converted
     - 1.015
     - 22 185 375 508 513 675 864 1000
     - 774 s
     - ``runs/ts_mend_ffc0``
   * - ff_cold, low-power
     - 1/40
     - converted
     - 1.015
     - 22 185 375 508 513 675 864 1000
     - 780 s
     - ``timestep/bounds_ff_cold_f0_s40``
   * - ff_hot, fast
     - 1/8
     - converted
     - 0.405
     - 23 185 375 509 513 674 864 999
     - 717 s
     - ``timestep/bounds_ff_hot_f1_s8``
   * - ff_hot, fast
     - 1/16
     - converted
     - 0.405
     - 23 185 375 509 513 674 864 999
     - 705 s
     - ``timestep/bounds_ff_hot_f1_s16``
   * - ff_hot, fast
     - 1/40
     - converted
     - 0.405
     - 23 185 375 509 513 674 864 999
     - 759 s
     - ``timestep/bounds_ff_hot_f1_s40``

These runs were made one bound at a time with the commands of the make target, before the
convert deck took its own truncation setting (below), so they ran at the configuration's
``xtrtol`` of 7. The bound of a 16th at ff_cold is the convert bench itself (``signoff sim signoff/falsar.toml
convert``). DOUT matched the decisions in every conversion. At tt in the fast range the codes
with the wiring are those without it (26 187 376 508 513 673 862 997, error 0.846 LSB, runs
``build/runs/ts_base_tt_f1`` and ``build/runs/ts_mend_tt_f1``), and the top plates at the 90
decision instants differ by at most 0.09 µV. The other corners were not rerun with the change,
and the whole sign-off run was not repeated.

Run time of the convert transient, further attempts
---------------------------------------------------

At tt in the fast range the nine-conversion transient with the decision wiring takes 720 s of CPU
(``build/runs/ts_mend_tt_f1``), and 701 s without it (``build/runs/ts_base_tt_f1``, 19,670
accepted and 5,735 rejected time points, 92,336 Newton iterations). Device evaluation is most of
it. A third of the time points fall within 2 ns after each rising clock edge (the logic's outputs,
the buffers and the drivers switching) and nearly half within 6 ns after each falling edge (the
comparator's decision). Each attempt was measured on the first two conversions (the convert deck
up to 2.34 µs, hand copies of the sign-off deck under ``build/runs/``) with ``rusage all``, and
compared with the unchanged window at the 20 decision instants. These runs shared the machine
with six to nine other simulations, so their times compare only with each other.

.. list-table::
   :header-rows: 1

   * - change
     - CPU time
     - accepted points
     - rejected points
     - Newton iterations
     - largest top-plate change
     - run
   * - none
     - 161 s
     - 4650
     - 1282
     - 21244
     - 
     - ``ts_win_base``
   * - logic output delay of d_cosim 200 ps instead of 50 ps
     - 160 s
     - 4582
     - 1154
     - 20874
     - 0.004 LSB
     - ``ts_win_delay``
   * - bridge edges into the buffers 200 ps instead of 50 ps
     - 163 s
     - 4640
     - 1258
     - 21671
     - 0.004 LSB
     - ``ts_win_edges``
   * - ``maxord=3``
     - 168 s
     - 4650
     - 1282
     - 21244
     - 0
     - ``ts_win_maxord``
   * - one kit inverter a logic output (``sg13g2_inv_1``, bridge driven by an inverted copy)
     - 146 s
     - 4535
     - 1170
     - 20430
     - 0.002 LSB
     - ``ts_win_inv``
   * - ``xtrtol`` 14 instead of 7
     - 126 s
     - 3835
     - 897
     - 17408
     - 0.007 LSB
     - ``ts_win_trtol``
   * - ``reltol`` 1e-3 instead of 1e-4
     - 89 s
     - 2610
     - 348
     - 11717
     - 1.87 LSB
     - ``ts_win_reltol``

The logic's delay and the bridges' edges move the rejected points little, because the steps at
the clock edges are set by the clock's own 1 ns edge and by the drivers, not by the bridges.
``maxord=3`` leaves every point where it was. The relative tolerance is far the largest lever but
changes the answer: two decisions flip and the first code moves from 26 to 25, so it is not used.
The truncation tolerance alone leaves the top plates within 0.01 LSB and cuts a fifth of the
time, so the convert deck sets ``xtrtol`` to 14 in its own control block (the variable is read
when the run starts, and a ``.option trtol`` in the deck is overridden by it). The kit inverter
saves 9 % more but replaces the buffer cell that the harness stands for, and was left out.
A driver3 with fewer devices was not attempted here: its three rows would have to be rerun at
their corners.

With the setting in the convert deck, the whole nine-conversion transient was rerun at the
three corners that matter here:

.. list-table::
   :header-rows: 1

   * - corner, range
     - CPU time, xtrtol 7
     - CPU time, xtrtol 14
     - codes
     - largest top-plate change
     - runs under ``build/runs/``
   * - tt, fast
     - 720 s
     - 565 s
     - the same, error 0.846 LSB
     - 0.008 LSB
     - ``ts_mend_tt_f1``, ``ts_x14_tt_f1``
   * - ff_cold, low-power
     - 774 s
     - 627 s
     - the same, error 1.015 LSB
     - 0.006 LSB
     - ``ts_mend_ffc0``, ``ts_x14_ff_cold_f0``
   * - ff_hot, fast
     - 705 s
     - 575 s
     - the same, error 0.405 LSB
     - 0.007 LSB
     - ``../timestep/bounds_ff_hot_f1_s16``, ``ts_x14_ff_hot_f1``

The runs at the two corners that stopped also show that the looser truncation did not bring the
stop back. The mean VREF energy at tt moves from 102.43 to 101.82 C·VREF² (0.6 %). At tt the
transient now takes 9.4 minutes of CPU with six to nine simulations on the machine, inside 10
minutes and still above the plan's 5. With the final deck the low-power range at tt converts in
615 s (error 0.705 LSB, run ``build/runs/ts_x14_tt_f0``) and ss_cold in the fast range in 627 s
(0.631 LSB, as in the sign-off run S1, ``build/runs/ts_x14_ss_cold_f1``), with DOUT matching the
decisions. ss_hot in both ranges, ss_cold in the low-power range, ff_hot in the low-power range
and ff_cold in the fast range were not rerun with the final deck.

Kickback threshold in the core
------------------------------

``comparator_threshold`` measures the comparator's decision threshold in falsar_core with all
32 drivers held static at the levels of one state of the switching table. Each half's UP and DN
come from static sources through kit buffers, the input is sampled through the tgates behind
500 Ω with the drivers already at their levels, and the comparator evaluates once, 2 ns after
SAMPLE falls. The top plates therefore hold the sampled input in every state, and the threshold
is read in input volts. Each threshold is bisected eight times inside ±2 LSB (0.016 LSB), with
an LSB of 1.883 mV at the top plates. The states are the track state and the three most
unbalanced ones, for either MSB:

.. list-table::
   :header-rows: 1

   * - state (MSB = 1)
     - P side
     - N side
     - common mode
   * - track
     - M half VSS, L half VREF
     - M half VSS, L half VREF
     - 0.26 V and 0.38 V
   * - after cycle 2
     - both halves VSS
     - M half VSS, L half VREF
     - 0.26 V
   * - after cycle 3, bits differ
     - M half VSS, L half VCM
     - M half VSS, L half VREF
     - 0.38 V
   * - after cycle 3, bits equal
     - both halves VSS
     - M half VCM, L half VREF
     - 0.38 V

The common modes are those at the comparator near each state's own threshold. Each shift is
taken against the track state at the same common mode, so the change of offset with common mode
is not counted in it. The bench runs 64 transients of one comparison.

The shift is the top plates' common-mode kick turned differential by the drivers' output
resistance. A scratch deck that loads one driver3 output at each static level with 10 µA gives
(runs ``build/runs/rdrv_*``, deck not kept):

.. list-table::
   :header-rows: 1

   * - corner
     - VREF
     - VCM
     - VSS
   * - tt
     - 4.88 kΩ
     - 1.47 kΩ
     - 1.50 kΩ
   * - ss_hot
     - 5.83 kΩ
     - 5.12 kΩ
     - 2.20 kΩ
   * - ss_cold
     - 5.28 kΩ
     - 16.49 kΩ
     - 1.91 kΩ
   * - ff_cold
     - 3.84 kΩ
     - 0.71 kΩ
     - 1.14 kΩ
   * - ff_hot
     - 4.17 kΩ
     - 0.88 kΩ
     - 1.45 kΩ

The VCM transmission gate at mid-rail is the weakest path at ss_cold, where its NMOS has 0.58 V
of gate drive. In the fast range the kick forms within a few nanoseconds of the clock edge,
mostly as the input pair's channel charge when TAIL steps from about 0.40 V to 0.90 V (tt), and
the bottom plates have not recovered from it when the latch decides. With both sides at the same
levels the top plates differ by 0.04 to 0.05 mV during the evaluation. After cycle 3 with equal
bits they differ by 0.5 to 1.1 mV (run ``build/runs/kick_probe_a1``, tt, with attempt 1 in place).
In the low-power range the narrow tail integrates for tens of nanoseconds, the bounce has decayed
by then, and the shift stays within 0.1 LSB at tt.

The comparator as kept (the first cut) gives these worst shifts (runs ``build/runs/thr_CORNER_fF``,
with F the FAST level):

.. list-table::
   :header-rows: 1

   * - corner
     - fast range
     - low-power range
   * - tt
     - 0.625 LSB
     - -0.094 LSB
   * - ss_hot
     - 0.578 LSB
     - 0.078 LSB
   * - ss_cold
     - -1.047 LSB
     - -0.141 LSB
   * - ff_cold
     - 0.891 LSB
     - -0.109 LSB
   * - ff_hot
     - 0.750 LSB
     - 0.078 LSB

The states of either MSB give shifts of opposite sign and about the same size. The largest
state in the fast range is the one after cycle 2 at tt (0.63 LSB, VSS against VREF), after
cycle 3 with differing bits at ff_cold and ff_hot (0.89 and 0.75 LSB, VCM against VREF) and
after cycle 3 with equal bits at ss_cold and ss_hot (1.05 and 0.58 LSB). The deck gained its
0.25 ns breakpoints while the sweep ran. The runs at tt and ff_hot in the fast range and at ff_hot and ff_cold
in the low-power range have them up to 40 ns, as committed, the low-power runs at ss_cold and
ss_hot up to 15 ns, and the rest none (in the fast range its own 0.25 ns step bound sets about
the same points). An earlier form that bisected
nine times inside ±4 LSB gave 0.641 LSB at tt in the fast range (``thr_base_tt_f1``). The runs
without breakpoints took 494 to 687 s of CPU, those with them up to 40 ns 771 to 1021 s (ff_hot and ff_cold, with the
machine shared), over the ten-minute aim of a block bench.

Attempts on the 0.1 LSB budget, fast range, shift after cycle 3 with equal bits and MSB 1 (the
largest state at tt and ss_cold):

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ff_cold
     - top-plate Cp, tt
   * - first cut, no change
     - 0.578 LSB
     - 1.031 LSB
     - not run
     - 37.1 fF (``cp_base_tt``)
   * - 1, cap_cmim 1.6 µm by 1.6 µm from each input to CLKB, whose fall cancels part of the kick
     - 0.344 LSB
     - not run
     - not run
     - not run
   * - 2, the same at 2.4 µm by 2.4 µm (about 9 fF)
     - 0.063 LSB
     - 0.469 LSB
     - 0.000 LSB
     - 46.2 fF
   * - 3, no capacitor, driver3's VREF PMOS at 1.5 µm instead of 0.5 µm
     - 0.125 LSB
     - not run
     - not run
     - not run

Runs ``build/runs/thr_base_tt_f1`` and ``thr_base_ss_cold_f1`` (first cut), ``thr_a1_tt_f1``
(in the low-power range ``thr_a1_tt_f0`` gives 0.047 LSB), ``thr_a2_tt_f1``,
``thr_a2_ss_cold_f1``, ``thr_a2_ff_cold_f1`` and ``cp_a2_tt``, and ``thr_a3_tt_f1``. The Cp
figures are cdac_cp on the extracted array. The tuning runs bisect the track state and the
equal-bits state only. Attempt 2 takes the shift inside
0.1 LSB at tt and ff_cold, but the capacitor's charge follows VDD while the kick follows the
pair's gate drive, and at ss_cold, where the VCM path is 16.5 kΩ, half the shift is left. It also
adds 9 fF to each top plate, against the 30 fF budget. Attempt 3 brings the VREF path near the VSS
path but leaves the VCM path, which sets the worst corner, and it changes another block. None is
kept, so the comparator is the first cut's. Within the comparator's own cell and the top-plate budget the 0.1 LSB budget is out
of reach in the fast range. Its cause is the spread of driver3's output resistance between the
levels (the VREF path three to four times the VSS path at every corner, the VCM path up to
16.5 kΩ at ss_cold), which sits in the driver.

DONE pulses near zero input
---------------------------

DONE is the OR of the latch nodes, so a small input that lifts both past the inverters'
threshold before the latch resolves could pulse it twice and cut the tail early.
``comparator_done`` runs the comparator alone on the top-plate load of comparator_speed, at
0.26 V common mode, with a warm-up that decides low and then +0.05, -0.05, +0.0005 and -0.0005
LSB. It counts DONE's rising edges in each evaluation and reads the latched decision at its end
as right, held (the previous one) or wrong. Each run takes a few seconds of CPU.

DONE rose exactly once in every evaluation at all five corners in both ranges, and every
0.05 LSB comparison decided the right way. At 0.0005 LSB (about 1 µV) the low-power range at
ss_cold and ff_cold held the previous decision once and decided the wrong way once, which is the
comparator's own offset at that level and costs at most 0.0005 LSB. Runs ``build/runs/done_*``.

One transient for each corner and range
---------------------------------------

The model bench used to run the nine-conversion transient on both arrays at every corner, and
again for the sndr row at ss_hot and for the planted fault, so the whole sign-off took 150
minutes and 822 CPU minutes. ``model/bench.py`` now serves three benches. convert runs the block
benches at the corner and range, the extracted array's transient and the model on the same
inputs, and prints the converter's figures with the model's agreement (model_code_error_lsb,
model_energy_error_pct). agreement does the same on the schematic array in the fast range and
prints the Cp of its own cdac_cp run and the Cp that its transient's first DAC step implies
(transient_cp_ff). model runs the block benches and the model alone, 3.7 CPU minutes at tt (run
``build/runs/model_step3``). A mismatch sample of convert runs the transient alone, since no row
reads the model's agreement there. The convert bench at tt printed the same codes as the old
deck (run ``build/runs/conv_cmd_tt``), and agreement at tt printed a transient Cp of 24.6 fF on
the schematic array with the old balance capacitor (run ``build/runs/agree_tt``).

The first whole CI run of the split (clean clone of 7cf6eec) was stopped once the model bench
had failed at every corner of the rows that name no range (dnl_rms, inl_rms, reference_energy):
signoff sets no SIGNOFF_FAST for them, and the bench had been changed to refuse a missing range.
It now models the fast range there and prints that it did, as it did before the split. Up to
that point the run had converted the eight inputs at nine of the ten corners and ranges (the
tenth was still running) and run agreement at all five corners.
