Design notes
============

Each failure met while the first cut was designed, with its cause and fix. Figures name the
run folder that produced them, under ``build/`` of the working tree that ran them (run folders
are not committed). Every simulated figure here comes from the schematic netlists: no layout is
extracted and the model is not built yet.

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
