Design review
=============

The first plan of the project was reviewed for faults in ordinary operation, at limits
and against its budgets. Nine faults came back. Each row below gives the failing case,
its severity, the fix and the test or run that holds it. A row whose test belongs to a
later release says "not built yet".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The common-mode loop of the OTA closes inside the cell, so a bench cannot break
       it and the common-mode phase margin has no figure.
     - high
     - SENSEP and SENSEN pins, tied to OUTP and OUTN by every parent and bench. Probes
       in series at the outputs give both loops.
     - Not built yet: the ``loop`` bench, the halved-diode copy, the CM step and the
       hand value of the CM unity-gain frequency come with the OTA.
   * - 2
     - Headroom at the real worst corner. The pfet is slowest in the sf library and the
       shared n-well adds body effect, so the tail had 0.113 V at sf, -20 C, 1.6 V and
       the CMFB diode left the VCM-side sense devices 5 mV.
     - high
     - Headroom table at sf and ss (-20 C, 1.6 V) and at ff and fs (85 C, 1.98 V), input
       pair well tied to its source, gm/ID tables with VSB, margins asserted by the
       sizing script, matched diodes on the CMFB load and the output-side drains.
     - Not built yet: the operating-point bench at sf, -20 C, 1.6 V and the crossings
       study.
   * - 3
     - A wildcard pending row such as ``ota:*`` stands until the last item of a design
       passes, so a met row could regress with CI green.
     - high
     - Wildcard rows only for a design whose configuration does not exist. The
       ``primitives:*`` row is narrowed to ``primitives:spec:mirror_copy_error`` and
       ``primitives:spec:route_shielding``.
     - ``tests/test_pending.py`` fails on a wildcard row for an existing configuration
       (``tests/cases/wildcard_pending``) and runs on ``signoff/pending`` in every
       ``make test``. The tail-shrunk copy that must turn CI red is not built yet.
   * - 4
     - The layout proof held each finger to the netlist written from the same objects as
       the layout, so a B unit 5 nm wider moved both, and a centroid tolerance of one
       grid step hid a 1 to 2 nm shift.
     - medium
     - Requested sizes come from ``cells/sweep.toml``, every A finger must equal every B
       finger exactly, centroids are compared exactly in integer grid units.
     - Not built yet: the layout proofs and the gate-width fault planted in the unit
       object and in the drawing only.
   * - 5
     - The tail-shrunk fault drove the outputs to VSS, the gain never reached 0 dB and the
       GBW measure voided the run, so the fault was caught only by a crash.
     - medium
     - ``gbw_mhz`` is the gain-bandwidth product in the 20 dB a decade region, always a
       number, the output CM is printed, and the CMFB range covers a 30% top-current
       error.
     - Not built yet: the ``tail_shrunk`` fault with a FAIL and a figure on ``spec:gbw``.
   * - 6
     - The sweep asked for a pair with one unit per half, which a one-dimensional common
       centroid cannot hold, so CI failed on its first clean build.
     - medium
     - The smallest pair has two units per half. One unit per half is a refused case.
     - ``tests/test_sweep.py`` runs the size check on every sweep entry and refuses
       ``tests/cases/one_unit_per_half.toml``. ``make test`` builds every sweep entry
       from a clean checkout in CI.
   * - 7
     - The noise budget counted the input pair alone. The total came to 7.80 uVrms at tt,
       27 C and up to 8.74 uVrms at -20 C, against 7.0.
     - high
     - Currents rebalanced to 2.5 uA for each input device with low-gm sinks, and a
       device-by-device noise budget in the sizing script that totals 4.6 uVrms.
     - Not built yet: the ``noise`` bench at 45 points and its comparison with the sizing
       script within 20% at tt.
   * - 8
     - Plain NMOS sensing pairs lose their gain 0.25 V from balance at 1.6 V, so one output
       is pinned and the swing falls below 1.0 Vpp with a 10 to 20% top-current error.
     - high
     - Sensing pairs split into halves joined by a resistor, and VDS-matched bias
       mirrors that hold the top-current error to 3%.
     - Not built yet: the ``mc`` bench with the output CM at both swing ends, and the
       copy with a 10% sink-bias error.
   * - 9
     - The CI time estimate was a guess. Counted, it is 437 ngspice runs, about 43 minutes
       on two cores with overlap.
     - medium
     - Runs counted for each stage in the plan, CMRR and PSRR in one bench, THD at the
       low supply only, and each issue times ``make test`` on two cores.
     - ``make test`` prints the time of each stage. The primitive stage is timed on two
       cores with ``taskset -c 0,1`` for each issue that adds runs.
