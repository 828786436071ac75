Design review
=============

The plan in *Irilay architecture* was reviewed once, before any design work,
against *Irilay specification* alone. Three reviews ran side by side, one on
normal operation, one on limits, errors and mode changes, and one on the
budgets. Each worked concrete cases with small ngspice decks on the kit's 5 V
models and reported only the faults it could show. The plan was changed for
every finding below, and no requirement was eased.

.. list-table:: Findings
   :header-rows: 1
   :widths: 3 14 7 30 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The reverse-charge measure counted the rail's own capacitance.
     - high
     - With ideal switches at tt, the NMOS gate and the drain junctions give
       up 1.4 to 2.3 pC from a falling rail each half cycle. Counted as
       reverse charge, this reads 3.8 to 5.3 % against the 2 % limit. The row
       could never pass, and the bias-mirror fault would be caught for the
       wrong reason.
     - Reverse charge is counted only while the rail is below ``vout`` and the
       gate of that rail's PMOS (``gpa`` or ``gpb``, labelled in the top cell) is
       on.
     - Unit tests of the reverse-charge integral on waveforms written by
       hand (``tests/test_rectifier_measure.py``), and a study run of the
       ``ac`` bench at tt with ideal comparators, which reads 0.39 % (the
       switch's gate charge leaving through its drain).
   * - 2
     - A fixed turn-off offset fails the DC efficiency row.
     - high
     - At DC and 1 mA the rail sits only 15 to 30 mV above ``vout``. With 2 to
       3 ns of comparator delay, the AC reverse-charge row would need a static
       offset of 0.15 to 0.29 V. That offset turns the switch off and gives 89
       to 92.7 % efficiency against 93 %, or chattering at 180 MHz with
       936 uA of control current.
     - The turn-off advance scales with the rail's slope and is zero at DC.
       Comparator and driver delay are budgeted together. The DC drop budget
       is 150 mV with any offset included.
     - The sizing study (``doc/rectifier_sizing.md``): the common-gate
       comparator's static offset is -3.1 to +3.9 mV and the adaptive one's
       -6.4 to -12.5 mV, and the ``dc`` bench with the common-gate comparator
       read 96.7 to 97.2 % at all three corners. With the chosen adaptive
       comparator it read 97.6 % at tt against 97.2 % predicted
       (``tests/test_sizing_check.py``).
   * - 3
     - The quarter-width PMOS fault cannot fail the PCE row.
     - high
     - With an honest 45 Ohm path the models give 83 to 88 % PCE, and still
       81.5 to 86 % with the PMOS at a quarter width, because the gate charge
       saved almost pays for the added conduction loss. PCE drops below 70 %
       only near a twelfth of the width. Vout/Vpeak drops below 0.82 only if
       the full-width PMOS is about 40 Ohm or more.
     - The PMOS is sized at the efficiency optimum and is not oversized. The
       sizing code predicts both faulted figures at each corner. The PCE
       fault entry stays, and remains a listed miss if the benches confirm
       the prediction.
     - The faulted figures predicted in ``doc/rectifier_sizing.md``: at the
       chosen widths the quarter-width PMOS keeps 77.7 % PCE and 0.828
       Vout/Vpeak at ff_hot, so both fault entries are expected to stay listed
       misses. The two ``[[fault]]`` entries and the simulated faulted figures
       come with the rectifier faults.
   * - 4
     - CI would run past 60 minutes on two cores.
     - high
     - The rectifier benches as first planned had PRBS7 bursts over 18 us, a
       20 us cold start at every corner and eight mismatch runs of the burst
       bench. At 12 s of run time per simulated us they come to about 80 to
       99 core-minutes, before DRC, LVS, extraction, the fault rebuilds, the
       reset and the primitives are counted.
     - Bench lengths are counted in RF cycles, and bursts are PRBS5 over one
       period. The mismatch row moves to the shorter ``ac`` bench with 5
       samples. The stretch cold start runs at tt only and stops at its
       crossing. The rectifier gets a budget of 30 core-minutes, and CI is
       measured on two cores in every change that adds a bench.
     - The CI run time on two cores, measured in each change that adds a
       bench and recorded in ``doc/ci_time.md``. The first measurement, with
       the first primitive sweep and its on-resistance benches, is there.
   * - 5
     - The burst bench rings on the comparators' reference.
     - medium
     - The package's 1 nH and 0.1 Ohm to the storage, with about 0.5 pF on
       chip, resonate near 5 GHz with a Q near 300. A 2 mA load edge rings
       about 0.13 V for 20 ns. At the crossing slope that is 1 ns of
       switching error, more than the whole reverse-charge allowance.
     - An on-chip MIM decoupling array of 20 to 50 pF on ``vout``, a separate
       ``vctl`` pin for the comparators behind a local RC filter, and load
       edges stated as 1 ns.
     - The ``burst`` bench at all three corners reads 0 to 0.0002 % reverse
       charge against 2 %, with sixteen 30 um MIM units (29.1 pF at tt) from
       ``vout`` to ``gnd`` and a ``vctl`` filter of 3.0 kOhm and two 30 um
       MIM units. With the rails at 0 V at tt, a 2 mA load edge rings
       ``vout`` by 7.53 mV and the filtered ``vctl`` by 0.13 mV (*Rectifier*,
       section "Load bursts"). After extraction of the whole top cell the
       ``burst`` bench reads 0 / 0.0005 / 0 % at tt / ss_cold / ff_hot
       (commit 8b2a91a). The stretch row ``area``, with the decoupling drawn
       in the top cell, reads 90,754 um2 against 40,000 um2 (missed,
       printed; *Rectifier*, section "Layout of the top cell").
   * - 6
     - ``dis`` and ``rst_n`` cannot talk to a 0.9 V core.
     - medium
     - A 5 V device input running at 3.3 V switches at 1.0 to 1.6 V. A 0.9 V
       ``dis`` therefore always reads low, and the comparator bias drains the
       storage in the data phase. A ``rst_n`` of up to 3.8 V would overstress
       the thin-oxide gates of the core.
     - Both ports are defined in the ``vout`` domain. Level shifting belongs to
       the core boundary, which is built with the LDO and is listed as
       pending until then.
     - The pending row ``irilay:interface:core_levels``, which stands until the
       core boundary is built with the LDO.
   * - 7
     - The reset divider fault could be hidden or crash the bench.
     - medium
     - Shortening the top leg moves a centred 2.6 V release to 2.32 V, which
       a design sitting at 2.64 V or higher hides. Shortening the bottom leg
       of a design near 2.85 V moves the release above 3.3 V, the top of the
       ramp. The ``.meas`` then fails and voids the run, which counts as no
       catch.
     - The bottom leg, drawn as one ``Resistor`` instance, is the one
       shortened. The ramp goes to 4 V. The threshold budget predicts the
       faulted release at each corner, and the design is centred.
     - The ``divider_short_fifth`` fault entry, which fails the release
       row at every corner on the schematic (3.051 / 3.063 / 3.029 V at tt /
       ss_cold / ff_hot, commit 4fb2c06), against the threshold budget's
       predicted 3.032 / 3.021 / 3.036 V.
   * - 8
     - Cold start had no binding check.
     - medium
     - Every binding bench starts ``vout`` near its operating point. A
       rectifier whose start-up stalls, for example with the PMOS gates near
       0 V while the drivers are unpowered, passes every row.
     - A binding row added by the project, ``dc_start``, from 0 V to 3 V into
       10 nF and 1 mA from 3.3 V DC, in both polarities and at every corner.
       Its run stops at the crossing and always prints a figure.
     - The ``dcstart`` bench, which reaches 3 V in 1.47 to 1.61 us at the
       three corners in both polarities at schematic level. The crossing run
       at slow and cold comes with the rectifier's crossing runs.
   * - 9
     - The switching loss was four times too low.
     - low
     - The plan counted one gate charge of one switch. A unit comparator and
       its driver each draw about 4.2 pC a cycle, so the loss is about
       0.4 mW (11 % of the output). That moves the optimum to a narrower
       switch.
     - The sizing code takes the switching charge per um from a simulated
       unit comparator and driver.
     - The sizing code takes the switching charge per um and the driver's
       fixed charge from each comparator's characterisation, and
       ``tests/test_sizing_check.py`` holds the predicted charge at 300 um to
       the simulated one within 20 % at tt (-10.5 %). The switching loss at
       tt is 244 uW of 3.47 mW.

The reviews found no fault in the reset's threshold budget, its hysteresis or
its quiescent current, nor in the area budget, so none of these was taken up.

Second review
-------------

A second reading of the plan against the specification found five more
cases. They were worked by hand, not simulated, and the plan was changed for
each.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 3 14 7 30 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 10
     - The Vout/Vpeak row passes with no charge delivered.
     - high
     - Started at 0.90 of the 3.8 V peak on 10 nF with a 1 mA sink, ``vout``
       falls by only 0.1 V/us when the switches deliver nothing, so the
       window's mean, about 2.2 us in, gives a ratio of about 0.84. A
       rectifier whose steady ratio is 0.78 would pass, and so could the
       quarter-width fault.
     - The ``ac`` bench started ``vout`` and ``vctl`` at 0.80 of the peak,
       below the row, so only real charging lifted the mean above 0.82.
       Since the fifth review (finding 17) it starts just under the steady
       state, and the row ``settled`` fails a rectifier that delivers too
       little.
     - From the old start, the ``ac`` bench read 0.871 to 0.885 at the three
       corners, and a study run at tt with both PMOS gates tied to ``vout``
       read 0.742. From the new start at 3.34 V the same study run on the
       schematic drifts -4.98 % against the 1 % of ``settled`` (commit
       580f3a2), and the quarter-width fault fails ``vout_ratio`` at every
       corner after extraction (0.811 / 0.813 / 0.818). Figures in the
       rectifier's design note.
   * - 11
     - The reset's droop bench never crosses its threshold.
     - high
     - With the release at 2.6 V and 100 mV of hysteresis, reset asserts at
       2.5 V. Droops of 300 mV from 3.0 and 3.3 V reach 2.7 and 3.0 V, so a
       reset with no droop filter passes. In use the core is released at
       2.6 V while a large storage still charges, and its first load burst
       pulls the supply from 2.65 V to 2.35 V for 50 ns.
     - A ``droop_low`` bench settles 20 mV above the release voltage it has
       just measured, then droops three times, held to zero trips
       (``por:droop_near_release``).
     - The ``droop_low`` bench at the three corners on the schematic: no
       trip, with ``rst_n`` down to 2.34 V at tt (commit 4fb2c06). Missed:
       a study copy with the droop filter removed does not trip either,
       because the reference falls with the supply during the droop. A
       stand-in with a fixed threshold trips in all three droops. Listed as
       ``irilay:review:droop_filter``.
   * - 12
     - The return from the data phase was undefined.
     - high
     - ``vout`` at 3.0 V, the rails driven to 3.3 V and 0 V, and ``dis``
       falls. With bias switch-on and gate release on one edge, an unbiased
       comparator could pull the gate of the switch on the 0 V rail low and
       short the storage into that rail, and a bias branch with a
       zero-current state might never restart from a steady ``vctl``.
     - Both gates are held at ``vout`` until a ready detector on the bias
       reports it settled, a start current brings the bias up, the bias is a
       resistor into a diode with no zero-current state, and a keeper holds
       an undriven ``dis`` low. The circuit is described in the rectifier's
       design note.
     - The ``resume`` bench at the three corners in both polarities, where
       the storage falls by 5.4 to 6.2 mV against the 30 mV row. In study
       copies the switch on the 0 V rail never conducts, even with the hold
       on ``dis`` alone, because the comparator's ``sense`` node rises only
       through a device whose source is that rail. Without the bias start the
       storage falls by 24 to 40 mV, past the row at tt and ss_cold.
   * - 13
     - The control current missed branches fed from the inputs.
     - high
     - A comparator with its inputs on source terminals draws its input
       branches from a rail and from ``vout``. 20 uA into ``vctl`` plus
       8 uA in each of three such branches is 44 uA, where a row read at
       ``vctl`` sees 20 uA, and the efficiency row does not catch it.
     - ``dc.control_ua`` is the mean current into the block at the high rail
       pin, less the 1 mA load, at steady state. At DC every branch current
       enters there, whatever it feeds.
     - The ``dc`` bench as built, which reads 9.8 to 14.0 uA at the three
       corners. At tt it reads 11.578 uA, and the sum of the comparators' pin
       currents and the ``vctl`` pin is 11.578 uA, of which the ``vctl`` pin
       carries 1.855 uA.
   * - 14
     - The reset's fast ramp was ten times slower than the rectifier's start.
     - medium
     - 10 nF charged from 3.3 V DC through about 45 Ohm reaches 2.3 V in
       about 0.55 us, while the fast test ramp took 5.75 us. A reset built
       for 1 uA could let ``rst_n`` follow ``vdd`` on the real ramp and still
       pass both tested ramps.
     - ``held_low`` also runs a 1 us ramp from 0 to 4 V.
     - The ``ramp`` bench at 1 us, 10 us and 1.2 ms at the three corners on
       the schematic: ``rst_n`` stays under 0.016 V while ``vdd`` is below
       2.3 V on every ramp (commit 4fb2c06). ``por:held_low`` stands in the
       pending list until the extracted reset meets it.

Third review
------------

A review of the drawn comparator ran the ``ac`` bench at tt with the
extracted comparator in place of its schematic inside the schematic top cell,
settled over 60 cycles and measured over 20.

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 3 14 7 30 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 15
     - The comparator and bias current was bounded only at DC.
     - high
     - While rectifying at 13.56 MHz the ``vctl`` pin drew 39.1 / 35.2 /
       44.7 uA on the schematic at tt / ss_cold / ff_hot, and 106 uA at tt
       with the drawn comparator, against 9.8 to 15.0 uA in the ``dc`` bench,
       where the clocked parts stand still. The ``dc`` row, the only one on
       this current, still passed.
     - The row holds at both points: ``control_current`` on
       ``dc.control_ua`` and ``control_current_rf`` on ``ac.control_ua``,
       40 uA each. The comparator's own bench prints its ``vctl`` current,
       held to 18 uA by the row ``cmp_control_rf``, and three gates that drew
       crowbar current are back at the study's sizes.
     - The ``ac`` bench's ``control_ua`` at the three corners: 34.07 / 31.36
       / 38.41 uA on the schematic of commit beaaa40. A second count of the
       same current from the raw file at tt read 39.1158 uA against the
       bench's 39.116 uA (commit a6e0d61). Not met as drawn: with the
       extracted comparators and bias inside the schematic top cell a study
       reads 92.1 / 85.8 / 101.6 uA, and the whole top cell after extraction
       91.9 / 85.2 / 101.7 uA (commit 8b2a91a), so
       ``rectifier:spec:cmp_control_rf`` and
       ``rectifier:spec:control_current_rf`` stand in the pending list.

Fourth review
-------------

A review of the comparator's control current and of its drawn rows, after
eleven floorplans (main at 03ed7cc), split the schematic's currents while
rectifying and ran the drawn cell with its wiring scaled (rectifier note,
*Current from the rails and vout* and *Wiring that the rows allow*).

.. list-table:: Findings of the fourth review
   :header-rows: 1
   :widths: 3 14 7 30 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 16
     - The chosen comparator draws more than the control-current row allows
       while rectifying, on its schematic and at any wiring.
     - high
     - Counted as the ``dc`` bench counts it, with the input stage's branches
       from the rail and ``vout``, the comparators and bias draw 42.7 / 38.8
       / 48.6 uA on the schematic at tt / ss_cold / ff_hot, against 40 uA.
       The row ``control_current_rf`` counts the ``vctl`` pin alone (34.05 /
       31.33 / 38.38 uA). The drawn cell with every wiring capacitor deleted
       draws 18.63 uA from ``vctl`` at ff_hot against the 18 uA of
       ``cmp_control_rf``, and its turn-off shift needs the wiring cut below
       a quarter of today's, where eleven floorplans reached about 93 %.
     - None yet. The comparator must switch far less charge each cycle
       (sample clock, blanking latch, lateness detector) and draw less in its
       input branches, which is a change of the sizing study's choice, not of
       the layout. Until then the rows stay open with their best figures.
     - The pending rows ``rectifier:spec:control_current_rf``,
       ``rectifier:spec:cmp_control_rf``, ``cmp_turn_on_shift``,
       ``cmp_turn_off_shift`` and ``irilay:measure:control_current_rf_branches``;
       the studies' runs are named in the rectifier note.

Fifth review
------------

The plan was changed to choose the comparator again under a charge budget,
and the changed plan was read once by a reviewer who had no part in it, with
one small ngspice deck of a gate driver at the three corners. Two findings
came from runs of the extracted block at main 7491381: the ``ac`` waveforms
of its CI run, and ``ac`` decks of the same run started at 3.27 and 3.33 V
and run for 80 cycles, measured over the last 20.

.. list-table:: Findings of the fifth review
   :header-rows: 1
   :widths: 3 14 7 30 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 17
     - The ``ac`` window was not the specification's operating point.
     - high
     - Started at 0.80 of the peak, the 10 nF storage still charged through
       the window (drift 6.95 %), so the block delivered about 2.5 mA. The
       extracted block read PCE 79.6 %, ``vout_ratio`` 0.836 and 91.9 uA
       there at tt, against 77.4 %, 0.883 and 98.5 uA settled at 1 mA.
     - ``ac`` and ``burst`` start ``vout``, ``vctl`` and the storage just
       under the settled storage, and the rows ``settled`` and
       ``settled_burst`` hold the storage's drift over the window within 1 %
       either way. A rectifier that delivers too little also fails them
       (finding 10).
     - The ``ac`` and ``burst`` benches at the three corners after extraction,
       started at 3.34 V, just under the settled storage of 3.377 / 3.414 /
       3.342 V at tt / ss_cold / ff_hot. Not met: the storage drifts 5.51 /
       7.10 / 4.52 % over the ``ac`` window and 7.30 / 9.08 / 6.13 % over the
       ``burst`` window, because the onset (finding 18) leaves it still
       recovering, so ``settled`` and ``settled_burst`` stand in the pending
       list. An 80-cycle run of the ``ac`` deck at tt reads PCE 79.81 %,
       ``vout_ratio`` 0.846 and 93.3 uA over the bench's window, and 77.45 %,
       0.883 and 98.5 uA over cycles 60 to 80 (drift 0.64 %). With both
       switch gates tied to ``vout`` a study run at tt on the schematic
       drifts -4.98 % (finding 10 stays covered). Figures in the rectifier's
       design note, section "Steady state and RF onset".
   * - 18
     - The RF onset discharged the storage.
     - high
     - With the storage charged and the source appearing at full amplitude,
       the drawn comparator's untrained loop conducted backwards for about
       six cycles. The storage fell 416 / 489 / 355 mV at tt / ss_cold /
       ff_hot, and 24 mV on the schematic at tt. A storage near the reset's
       release would be pulled through its assert threshold.
     - The first 20 cycles of ``ac`` are the onset. The bench prints
       ``onset_drop_mv``, the storage's largest fall below its start over
       those cycles, and the row ``rf_onset`` holds it to 30 mV, as for the
       return from the data phase. A learning loop must start at its early
       end.
     - The ``ac`` bench's ``onset_drop_mv`` at the three corners after
       extraction: 572 / 660 / 478 mV, counted again from the raw file by the
       post script to the same figures. Not met, so ``rf_onset`` stands in the
       pending list until the comparator is chosen again under the charge
       budget. The schematic reads 93 / 134 / 73 mV from the same start.
   * - 19
     - The driver supply sat outside every control-current row.
     - high
     - No row read ``vdrv``. A design could move its sample clock, blanking
       latch, timer and detector onto the driver supply (``vout`` in the top
       cell), pass both rows and still draw about 100 uA. A three-stage
       driver on a 280 um switch also draws 0.83 to 1.11 pC a cycle beyond
       the gate's own 1.26 to 1.38 pC, 11 to 15 uA a side, which was neither
       counted nor booked.
     - ``vdrv`` feeds only the inverter chain from one named output net to
       the switch gate, the schematic generator refuses any other device on
       it, and the driver's whole current is booked as switching loss. The
       comparator bench prints the ``vdrv`` charge beside the gate charge.
     - ``irilay/blocks/driven.py`` refuses any device on ``vdrv`` outside
       the chain, and any device that drives a net inside it, when a
       candidate is built; ``tests/test_driven.py`` plants a logic stage, a
       capacitor and a moved comparator stage on ``vdrv``, each refused.
       The candidates' own ``cmp_ac`` bench prints the ``vdrv`` charge
       beside the gate charge at the three corners (``cmp_edge``: 2.01 /
       1.91 / 2.11 pC a cycle from ``vdrv``), recorded by the sizing study
       on 2026-12-23 (sizing note, section "Comparator chosen again").
   * - 20
     - The branch bound could read low at ff_hot.
     - medium
     - A comparator bench fed from an ideal bias does not follow the shared
       reference, while the first comparator's current in the block rose
       14 % from tt to ff_hot. With a branch bound B of 6 to 8 uA the block
       could draw 1.7 to 2.2 uA above 40 uA with both rows met.
     - The comparator's bench is biased by the block's own bias cell, bench
       and block branches are compared at the three corners, and the largest
       shortfall D is taken off the tightened ``control_current_rf`` limit
       with 2B.
     - The chosen comparator's bench, biased from the block's bias cell,
       against the same branches split in the block at schematic level:
       4.81 / 4.07 / 5.80 uA against 4.84 / 4.15 / 5.81 uA at tt /
       ss_cold / ff_hot, so D = 0.08 uA. With B = 7.5 uA the configuration
       holds the ``vctl`` pin to 24.8 uA (``control_current_rf_pin``) and
       the bench to B (``cmp_branch``); sizing note, section "Branch bound
       and the tightened limit". Once drawn, B was taken again from the
       extracted cell's worst branch, 5.89 uA at ff_hot, as 6 uA, and the pin
       is held to 27.8 uA; both rows are met after extraction (rectifier
       note, section "Rows of the drawn comparator"). D was not measured
       after extraction, because the flat block has no comparator pins.
   * - 21
     - The switched-net screen was set at the design point.
     - low
     - 0.18 pF at 3.3 V is the 12 uA design point. At the 18.9 uA budget and
       about 3.5 V of ``vctl`` the limit is about 0.31 pF, some 35 nets at
       9 fF, so a 28-net candidate that meets the row would have been
       refused.
     - Twenty switched nets are the design target and about 35 the limit,
       both at 3.5 V.
     - ``python3 -m irilay.sizing.budget`` prints the design point
       (0.169 pF, about 19 nets) and the limit (0.314 pF, about 35 nets).
       ``python3 -m irilay.sizing.candidates switched`` held each candidate
       against it at tt on 2026-12-23: ``cmp_cgb`` 5.64 uA, ``cmp_edge``
       15.04 uA (6.80 uA switched from ``vctl``, within the limit; 8.24 uA
       static, twice the 4 uA planned, a listed miss).
   * - 22
     - The comparator bench had no CI budget line.
     - low
     - The only timed extracted comparator run took 2 min 13 s to 2 min 40 s
       at ss_cold, so three corners came to about 8 core-minutes.
     - A budget line of 1.5 min a run on one core, with no more cycles than
       the figures need, measured on two cores.
     - The drawn chosen comparator's ``edge_ac`` run (70 cycles) of its
       extracted cell at tt took 75.4 s on one core, ngspice alone, on
       2026-12-24 (rectifier note, section "Rows of the drawn comparator").
       The CI time on two cores with it is in ``doc/ci_time.md``.

After sign-off
--------------

.. list-table:: Findings after sign-off
   :header-rows: 1
   :widths: 3 14 7 30 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 23
     - A short outage released the reset early.
     - high
     - After a 10 us fall to 0 V, ``rst_n`` rose at 0.7 to 1.7 V on the return.
     - A collapse hold grounds ``o2`` and ``rst_n``.
     - ``outage_held_low``, ``outage_held_low_cold``; fault ``collapse_hold_open``.
