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
     - A unit test of the reverse-charge integral on a waveform written by
       hand, and a run of the ``ac`` bench with ideal comparators, which must
       read close to 0 %. Not built yet. Both come with the rectifier
       benches.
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
     - The ``burst`` bench at all three corners, and the area row with the
       decoupling included. Not built yet. Both come with the rectifier
       benches and layout.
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
     - The ``divider_short_fifth`` fault entry, and the faulted release
       predicted by the threshold budget against the simulated one. Not
       built yet. Both come with the reset's sizing and faults.
   * - 8
     - Cold start had no binding check.
     - medium
     - Every binding bench starts ``vout`` near its operating point. A
       rectifier whose start-up stalls, for example with the PMOS gates near
       0 V while the drivers are unpowered, passes every row.
     - A binding row added by the project, ``dc_start``, from 0 V to 3 V into
       10 nF and 1 mA from 3.3 V DC, in both polarities and at every corner.
       Its run stops at the crossing and always prints a figure.
     - The ``dcstart`` bench, and the crossing run at slow and cold. Not built
       yet. The bench comes with the rectifier benches, and the crossing run
       with the rectifier's crossing runs.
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
