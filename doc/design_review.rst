Design review
=============

The first plan of the project was given to three readers who had no part in it. One
looked for faults in ordinary operation, one at limits and mode changes, and one against
the budgets, and nine faults came back. A second reading of the plan against the
specification, with nothing simulated, brought four more. A third worked the changed
plan through with xschem, Magic and small ngspice runs and brought five. Each row below
gives the failing case, its severity, the fix and the test or run that holds it. A row
whose test does not exist yet says "Not built yet", and from row 10 on it names the
issue that will build it.

The four cases of *Cases from a second review of the plan* held for the plan and are
rows 10 to 13. Rows 19 and 20 came up while the shielded route was built and
signed off, and row 21 while the matched resistor was built. Row 22 came from the
benches written apart from the project's at the review of Release 2, and rows 23 to 25
from the review of the plan for Release 3.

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
     - ``benches/loop.sp`` breaks both loops with a voltage and a current probe in
       series with each output pin and meets ``pm_cm`` at all 45 points on the schematic,
       worst 52.47 degrees at ff, 85 C, 1.98 V on xschem's simulation netlist with the
       junction geometry (``make ota-signoff`` at f81b493). The LVS export, which lacks
       that geometry, gave 57.65 degrees (``signoff run signoff/ota.toml`` at d662dd0),
       and CACE's own netlist and testbench found the 5 degrees (``make crosscheck``,
       ``doc/ota_fc.md``). A behavioural stand-in with loop gains in closed form holds both margins
       within 0.3 degrees. At tt a 5 mV step of VCM overshoots 7.04%, against 6.98% for
       two poles at ``pm_cm`` = 62.13 degrees, and the CM unity-gain frequency, 0.623 MHz,
       is within 24% of the hand value 2 g0 (gm_top / G_CMFB) / (2 pi 2 pF) = 0.816 MHz.
       With the CMFB diode at half its width ``pm_cm`` moves 1.7 degrees and ``pm_dm``
       0.001 degrees, less than the 2 degrees first asked, which stays a listed miss
       (``tests/test_ota_benches.py``, ``make ota-benches`` at d662dd0).
       ``benches/startup.sp`` releases both outputs from either rail at sf, -20 C, 1.6 V
       and ff, 85 C, 1.98 V, and the common mode settles within 50 mV of VCM in 0.52 to
       4.14 us. With the diode halved the start from VSS at sf takes 1.34 against
       0.52 us (``make ota-benches`` at d662dd0). With the tops and diodes at L = 0.5 um for the
       layout's margin, the worst ``pm_cm`` is 59.31 degrees at fs, 85 C, 1.6 V and the
       halved diode moves it 3.13 degrees, which meets the 2 degrees that were a listed
       miss (runs R5 at 8b87538 and B5 at 29eb0c2 of ``doc/ota_fc.md``).
   * - 2
     - Headroom at the real worst corner. The pfet is slowest in the sf library and the
       shared n-well adds body effect, so the tail had 0.113 V at sf, -20 C, 1.6 V and
       the CMFB diode left the VCM-side sense devices 5 mV.
     - high
     - Headroom table at sf and ss (-20 C, 1.6 V) and at ff and fs (85 C, 1.98 V), input
       pair well tied to its source, gm/ID tables with VSB, margins asserted by the
       sizing script, matched diodes on the CMFB load and the output-side drains.
     - ``design/ota_fc/size.py`` asserts every headroom row of the plan at its corners from
       the gm/ID tables (``make sizes`` in CI). The least VDSsat margin is the sinks' at
       fs, 85 C, 1.98 V, 31.6 mV over the 50 mV, and the least overall is the output range's
       low end at ff, 85 C, 1.6 V, 16.7 mV inside 0.3 V (run at d662dd0,
       ``tests/test_size.py`` holds the 50 mV to 1 mV). The crossings study runs the pair,
       mirror, resistor and route benches and the OTA's ``ac`` and ``op`` benches at seven
       crossings, with the passives set against the transistors, and every row is met,
       the OTA's least margin 58.6 mV (MBCN at ss, -20 C, 1.6 V) (``make crossings`` at
       7099d38, and again at 64b83e6 with the start-up device, ``doc/crossings.md``). ``benches/op.sp`` on the
       xschem export puts every device at least 58.7 mV above VDSsat at sf and ss (-20 C,
       1.6 V) and ff and fs (85 C, 1.98 V), the least being MBCN at ss, a bias sink that
       the sizing script does not check (``tests/test_ota_schematic.py``, op runs at
       d662dd0 in ``doc/ota_fc.md``).
   * - 3
     - A wildcard pending row such as ``ota:*`` stands until the last item of a design
       passes, so a met row could regress with CI green.
     - high
     - Wildcard rows only for a design whose configuration does not exist. The
       ``primitives:*`` row is narrowed to ``primitives:spec:mirror_copy_error`` and
       ``primitives:spec:route_shielding``.
     - ``tests/test_pending.py`` fails on a wildcard row for an existing configuration
       (``tests/cases/wildcard_pending``) and runs on ``signoff/pending`` in every
       ``make test``. ``mirror_copy_error`` and ``route_shielding`` are met at every
       point and off the list, so ``signoff run`` in CI fails if either is missed. The
       ``ota:*`` row became one row for each binding row of the OTA, each open only for its
       layout item, so every ``ROW/schematic`` item that passes gates CI. The
       ``tail_shrunk`` fault of ``signoff/ota.toml`` is that copy with GBW missed, and
       signoff's fault check fails when it does not fail ``spec:gbw``
       (``signoff run signoff/ota.toml`` at d662dd0).
   * - 4
     - The layout proof held each finger to the netlist written from the same objects as
       the layout, so a B unit 5 nm wider moved both, and a centroid tolerance of one
       grid step hid a 1 to 2 nm shift.
     - medium
     - Requested sizes come from ``cells/sweep.toml``, every A finger must equal every B
       finger exactly, centroids are compared exactly in integer grid units.
     - ``make proofs`` (``rislay/proofs.py``) in CI on every cell, with the hand-drawn
       cases of ``tests/test_proofs.py`` (a centroid 5 nm apart, A or B heavier). The
       faults ``gate_width_step_object`` (10 nm, the generators' grid) and
       ``gate_width_step_drawing`` (5 nm of diffusion) both fail the size proof in
       ``signoff run``.
   * - 5
     - The tail-shrunk fault drove the outputs to VSS, the gain never reached 0 dB and the
       GBW measure voided the run, so the fault was caught only by a crash.
     - medium
     - ``gbw_mhz`` is always a number (row 13 makes it the 0 dB crossing, with 0 where
       the gain never gets there), the output CM is printed, and the CMFB must hold the
       output CM at the worst top-current error (row 16).
     - The ``tail_shrunk`` fault of ``signoff/ota.toml`` (``tests/faults/tail_shrunk.patch``,
       the tail at 22 of its 176 fingers) fails ``spec:gbw/schematic`` with 0.486 MHz at
       fs, 85 C, 1.6 V, and every one of the 45 points gives a figure, 0.486 to 0.644 MHz
       (``signoff run signoff/ota.toml`` at d662dd0). ``doc/reports/cmfb_range.md``
       (``make cmfb-range`` at 662f656) puts the tail at W/2, W/4 and W/8: the output CM
       sits 151, 224 and 263 mV low at tt, 1.6 V and the GBW falls to 1.97, 1.07 and
       0.56 MHz, so the CMFB runs out before W/2.
   * - 6
     - The sweep asked for a pair with one unit per half, which a one-dimensional common
       centroid cannot hold, so CI failed on its first clean build.
     - medium
     - The smallest pair has two units per half. One unit per half is a refused case.
       The smallest legal guard ring (0.5 um opening) is in the sweep too.
     - ``tests/test_sweep.py`` runs the size check on every sweep entry and refuses
       ``tests/cases/one_unit_per_half.toml``. ``make test`` builds every sweep entry
       from a clean checkout in CI.
   * - 7
     - The noise budget counted the input pair alone. The total came to 7.80 uVrms at tt,
       27 C and up to 8.74 uVrms at -20 C, against 7.0.
     - high
     - Currents rebalanced to 2.5 uA for each input device with low-gm sinks, and a
       device-by-device noise budget in the sizing script that totals 4.6 uVrms.
     - ``design/ota_fc/size.py`` prints the budget device by device. It totals 5.66 uVrms
       at tt, 1.8 V, 27 C and 6.27 uVrms at fs, 85 C, 1.6 V, led by the sinks (4.17), the
       input pair (2.54) and the tops (2.42), not the plan's 4.6 uVrms, because the kit's
       ``nfet_01v8`` has a thermal noise factor near 2 at L = 20 um (run at d662dd0). The
       ``noise`` bench meets the row on the schematic at all 45 points, worst 6.473 uVrms
       at fs, 85 C, 1.6 V (``signoff run signoff/ota.toml`` at d662dd0), and reads
       5.826 uVrms at tt against 5.660 from the script, within the 20% of
       ``tests/test_ota_benches.py``. The design of e5aef81 (2.5 uA an input device)
       read 7.094 uVrms at that point over the full band, so each input device took
       0.25 uA from each top source.
   * - 8
     - Plain NMOS sensing pairs lose their gain 0.25 V from balance at 1.6 V, so one output
       is pinned and the swing falls below 1.0 Vpp with a 10 to 20% top-current error.
     - high
     - Sensing pairs split into halves joined by a resistor, and VDS-matched bias
       mirrors that hold the top-current error to 3%.
     - ``benches/mc.sp`` prints the output CM at both swing ends. All 40 samples at tt,
       27 C, 1.6 V pass, with swings of 1.440 to 1.760 Vpp that end on the output CM at
       34 to 50 mV from VCM (``signoff run signoff/ota.toml`` at 662f656). The copy with a
       10.0% sink-bias error swings 1.439 Vpp with the CM 37.8 mV low at balance, and the
       20% copy is 76 mV low already at balance, so its swing is 0
       (``doc/reports/cmfb_range.md``, ``make cmfb-range`` at 662f656).
   * - 9
     - The CI time estimate was a guess. Counted, it is 437 ngspice runs, about 43 minutes
       on two cores with overlap.
     - medium
     - Runs counted for each stage in the plan, CMRR and PSRR in one bench, THD at the
       low supply only, and each issue times ``make test`` on two cores.
     - ``make test`` prints the time of each stage. The primitive stage is timed on two
       cores with ``taskset -c 0,1`` for each issue that adds runs.
   * - 10
     - The Monte Carlo swing had no end point. A 1.6 V sample whose CMFB pins one output
       beyond +/-0.3 V differential still spans more than 2 Vpp when the sweep overdrives
       it, and it passed.
     - high
     - The swing is the continuous range around balance where the incremental open-loop
       gain across the OTA's own input pins stays at 60 dB or more and the output CM
       within 50 mV of VCM. The CACE datasheet uses the same definition.
     - The copy of ``tests/faults/cmfb_cut.patch``, with RCMFB1 shorted, swings 0.24 Vpp
       with one output pinned (the CM 46 mV off at both ends, in opposite senses) and
       gives ``pass`` 0 at tt, 1.6 V. The behavioural stand-in holds the measure just
       inside and just past 1.0 Vpp, 5 mV and 50 mV (``tests/test_ota_benches.py``,
       ``make ota-benches`` at 662f656). The CACE datasheet is not built yet.
   * - 11
     - Each CMFB sensing pair needs a tail for each half and a resistor of about
       0.8 Mohm between the two sources. ``Pair`` had one shared source and resistors
       came only in Release 4, so the OTA could not be laid out from the primitives.
     - high
     - ``Pair`` takes split sources (SA and SB), and a matched ``Resistor`` primitive in
       ``res_xhigh_po`` joins Release 1 with its sweep entries, layout proofs and the
       ``resistor_ratio`` row.
     - Three split-source pairs (``pair_n_min_split``, ``pair_nlvt_cmfb`` and the two-row
       ``pair_nlvt_split_2d``) and four resistor arrays in the sweep, held by
       ``signoff/primitives.toml`` to drc, lvs, pex, ``pair_offset`` and
       ``resistor_ratio``, and by ``make proofs`` (sizes, centroids, dummies, order and
       cut counts of every resistor cell, SA and SB via counts of every split pair).
   * - 12
     - LVS of the OTA compared the layout with a netlist from its own generator. A
       folding-sink length changed after Release 2 but missed in ``ota_fc.py`` would be
       copied into the reference and pass.
     - medium
     - Blocks are compared with the netlist exported from their xschem schematic.
       Generated netlists stay for primitives, whose sizes the layout proofs hold to the
       sweep.
     - ``make netlist`` exports ``xschem/ota_fc.sch``, and ``tests/test_ota_schematic.py``
       holds the export to ``sizes.toml`` device by device. A copy of the schematic with
       one sink 10 nm shorter (made by ``tests/test_ota_schematic.py``) fails it. The
       ``layout_drift`` fault (one sink length changed in the
       generator only) must fail LVS and comes with the OTA layout of Release 3.
   * - 13
     - ``gbw_mhz`` was the product of gain and frequency in the 20 dB a decade region.
       With a product of 1.1 MHz and a second pole at 1.2 MHz the gain crosses 0 dB at
       0.89 MHz, yet the row printed 1.1 and passed, and ``pm_dm`` passed at 54 degrees.
     - high
     - ``gbw_mhz`` is the 0 dB crossing at every point, or 0 where the gain never gets
       there. The product is printed for information only. This replaces the GBW
       measure of row 5.
     - ``benches/ac.sp`` prints the first fall through 0 dB, interpolated in log
       frequency, and 0 where the gain never gets there, which the behavioural stand-in of
       ``tests/test_ota_benches.py`` holds within 0.5% of the crossing in closed form and
       to 0 at a gain of 0.5. The ``tail_shrunk`` fault fails ``spec:gbw`` with 0.486 MHz
       (row 5). At tt the crossing, 3.239 MHz, is 12% under the product, 3.695 MHz, within
       the 15% of the test. The gain has 30 degrees beyond 90 at the crossing, as from one
       second pole at 1.7 GBW, so the plan's condition of a second pole above 3 GBW does
       not hold (``make ota-benches`` at d662dd0).
   * - 14
     - ``xschem -n -s -q`` writes the top level's ``.subckt`` line as a comment, so the
       LVS reference of the OTA held no cell ``ota_fc`` and no ports, and a bench that
       used it voided. The port order also follows the order in which the pins were
       placed.
     - high
     - The export runs with ``--tcl 'set lvs_netlist 1'``, and ``ports`` in
       ``signoff/ota.toml`` follows the order of the port table.
     - ``tests/test_ota_schematic.py`` holds the export's first line to ``.subckt ota_fc``
       with the ten ports in the port table's order, and fails on two ports swapped.
   * - 15
     - One n-well ring held the whole PMOS half. With the ring at VDD the input pair's
       body is off its source, LVS fails against the schematic and the tail VSD at sf,
       -20 C, 1.6 V drops from 0.165 to 0.136 V, where about 0.137 V is needed. With the
       ring on the source, p+ at VDD sits in a well 0.8 V lower at ff and fs, 85 C,
       1.98 V and draws about 0.4 to 0.6 mA.
     - high
     - The input pair is placed in an n-well of its own, with an n-tap ring on its common
       source and its dummies on that net, spaced from the VDD well.
     - ``benches/op.sp`` at ff and fs, 85 C, 1.98 V reads 11.26 uA of supply current at
       both with the input pair's bulk on TAIL (run at d662dd0), and the export test fails on a copy
       with a bulk moved (made by ``tests/test_ota_schematic.py``). LVS of the layout
       against that export, with the pair's bulk on its source, comes with the OTA
       layout of Release 3.
   * - 16
     - Degeneration cuts the DC gain of the CM loop about seven times (0.91 uS against
       about 6.9 uS). With the diode copied 1:1, each percent of top-current error moves
       the output CM about 5.5 mV, and the 10% sink-bias copy of row 8 sat about 190 mV
       low with no swing left.
     - medium
     - A fixed source in parallel with the CMFB diode and a diode-to-top ratio above
       one. The sizing script asserts that the output CM stays within 50 mV of VCM at
       the worst systematic top-current error.
     - ``design/ota_fc/size.py`` asserts the 50 mV at every corner and supply of its
       tables, with the 10% sink-bias copy and the corner's own copy errors in one sense
       and the resistor at the corner's res setting. The worst is 46.1 mV at ss, -20 C,
       1.98 V with 11 top fingers on 2 of the diode (run at d662dd0). ``tests/test_size.py`` holds the
       check to 1 mV either side and the CM loop gain to a hand calculation. In
       ``doc/reports/cmfb_range.md`` the CM error grows by about 111 mV for each extra uA
       that a top must give, so the 50 mV bound is reached at a sink-bias error of about
       13%; the 10% copy keeps 1.0 Vpp and the 20% copy does not (``make cmfb-range`` at
       662f656).
   * - 17
     - The output-side source of a split pair follows the output. At OUT = 0.55 V it
       sits at 0.085 to 0.198 V at tt and lower at ss, -20 C, while a 0.5 uA half tail
       needs 0.10 to 0.16 V for 90% of its current. The +/-0.4 V range of row 8 was not
       there.
     - medium
     - Wide sense devices in weak inversion, tails with a low VDSsat, a usable range of
       about +/-0.3 V, and a headroom row for the half tails at OUT = VCM - 0.25 V, tt,
       1.6 V with the budgeted CM error.
     - The sense pair of W/L 50/0.5 per half in ``nfet_01v8_lvt`` is the sweep's
       ``pair_nlvt_cmfb``. ``tests/test_pair_split.py`` puts it at OUT = 0.55 V with
       0.5 uA half tails and 0.8 Mohm at tt, 27 C, 1.6 V and finds SA at 0.1994 V against
       the 0.198 V above. ``design/ota_fc/size.py`` solves the split pair of its own sizes
       (W 150 um per half) at OUT = 0.50 V, tt, 1.6 V and asserts the half tail 50 mV above
       VDSsat. It is 18.1 mV over (run at d662dd0). The op bench puts every half tail at
       least 242 mV above VDSsat with the outputs at VCM (run at d662dd0). The Monte Carlo
       swing is at least 1.440 Vpp over 40 samples at tt, 1.6 V, about +/-0.36 V on each
       output (``signoff run signoff/ota.toml`` at 662f656).
   * - 18
     - The 1.8 V MOS models have no bin above W = 100 um in one instance, so an input
       device drawn as W 200 um with nf 20 stops every run.
     - low
     - Wider devices are drawn as repeated instances, in xschem too, and the size check
       refuses more than 100 um in one instance.
     - A refused-size case in the size tests (W times nf above 100 um in one generator
       call). ``design/ota_fc/size.py`` makes every finger an instance of its own, 2 or 5 um wide,
       because the kit bins a multi-finger instance otherwise than a lone finger, and
       ``tests/test_size.py`` holds every instance of the design to it.
   * - 19
     - The ``route_shielding`` row (at least 0.90 of the signal's capacitance on the
       shield) does not need the plate under the signal. A copy of route_m3_straight
       whose plate lies only under the shield wires reads 0.9638 against 0.9956, because
       the shield wires take most of the field in Magic's model.
     - low
     - The route proof holds the plate to cover the signal, both gaps and both shield
       wires along the whole path, and every stitch to its pitch. The locked row stays
       as it is.
     - ``make proofs`` on every route cell, with the plate-gap cases of
       ``tests/cases/proofs/routes.toml``. ``tests/test_route_bench.py`` asks that the
       copy without the plate leaves at least four times the unshielded share
       (``pytest -s tests/test_route_bench.py -k without_plate`` prints both figures).
   * - 20
     - signoff 1.6c refuses LVS of a cell whose schematic holds no device, so the lone
       guard rings and the shielded routes have no LVS at all, and their ``lvs`` items
       stay open.
     - low
     - ``tool:`` rows in ``signoff/pending`` for each ring and route cell. The ring and
       route proofs read connectivity from the GDS in their place.
     - ``make proofs`` (ring, signal, isolation, shield, plate and stitches proofs), with
       the ring-gap cases of ``tests/cases/proofs/layouts.toml`` and the broken-signal
       and short cases of ``tests/cases/proofs/routes.toml``.
   * - 21
     - The plan's CMFB resistor of eight 17.5 um segments of 0.35 um ``res_xhigh_po``
       (400 drawn squares) is 1.031 Mohm at tt, 27 C in the kit's continuous models,
       which signoff simulates, not 0.8 Mohm. Those models take 0.056 um off the width
       and 0.0672 um more for each um below 0.69 um, so the segment is 0.271 um wide. The
       older ``libs.tech/ngspice`` models use the drawn width and give 0.805 Mohm, which
       is where the plan's figure came from.
     - medium
     - The CMFB array ``res_xhigh_cmfb`` uses segments of 13.6 um, 0.80 Mohm in the
       models that sign-off uses. The sizing script of the OTA must take resistor values
       from those models too.
     - ``tests/test_resistor_bench.py`` holds the array's value within 1% of a hand
       calculation from the continuous model (800421 ohm measured, 798449 ohm by hand,
       ``pytest -s tests/test_resistor_bench.py -k hand``).
   * - 22
     - The bias references itself through VCN and VBP and has a second stable state with
       both off. A supply ramp from 0 to 1.8 V in 10 us, with IREF from a ``pfet_01v8``
       mirror on the ramped supply, ends with the outputs near VSS, VBP at VDD, the tail
       off and 40 uA drawn. Every bench started Newton from the outputs at VCM, and the
       start-up bench released the outputs with the supply already up, so none saw it.
     - high
     - The start-up device MSU, an ``nfet_01v8`` unit from VDD to VCN gated by the IREF
       pin, which rises towards VDD only while MREFC cannot take the reference. It draws
       a few attoamperes in the live state. ``benches/powerup.sp`` ramps VDD, VCM and
       the reference from 0 V in 10 and 200 us with no nodeset, and the project's rows
       ``startup_fast`` and ``startup_slow`` hold its CM error to 50 mV at every corner.
     - ``make ota-signoff``: both rows met at all 30 points, worst 9.04 mV at ss,
       -20 C, 1.6 V, and the fault ``startup_removed`` (the schematic without MSU) caught
       by ``spec:startup_fast/schematic`` with 226 to 989 mV (runs R5 and F2 of
       ``doc/ota_fc.md``, at 8b87538). On 1722261 the fast ramp at tt ended at -891 mV
       (run U0). ``tests/test_ota_powerup.py`` holds the deck's measurement to a stand-in
       with a known CM error (49 and 51 mV of either sign, the crossing of 50 mV to
       0.05 us) and steps the supply of the running cell between 1.6 and 1.98 V (5.36 and
       4.46 mV at the read). ``tests/test_ota_schematic.py`` holds MSU's idle current,
       4.48 aA at tt, 1.8 V, to a hand value from the gm/ID tables, 4.88 aA, within 30%.
       ``make op-probe`` writes ``doc/reports/op_probe.md``: a plain operating point with
       no nodeset settles live at tt, 1.6 and 1.8 V before and after MSU, and on the same
       24 of 40 mismatch samples at 1.6 V, the other 16 voided by the resistor model's
       overflow in gmin stepping.
   * - 23
     - The input pair had 55 units a half, which the two-dimensional ``Pair`` refuses
       ("units = 55 per half is odd"), because its grid pattern needs a multiple of four.
       The sweep's input-pair entry is a small stand-in, so no test saw it.
     - high
     - ``design/ota_fc/size.py`` rounds each device count to the rule of the primitive
       that will draw it (``DRAWN_BY``): the input pair to 56, the split sensing pairs to
       an even count, the branches of an ``Array`` not at all. The schematic was signed
       off again with 56.
     - ``tests/test_size.py`` builds a ``Pair`` or a ``Unit`` from every device of
       ``sizes.toml`` and a ``Resistor`` from the CMFB resistors, and a copy of the input
       pair with 55 and 54 units must be refused. ``make ota-signoff`` at 8b87538 meets
       every ``/schematic`` item with 56 (run R5).
   * - 24
     - ``Array`` as first planned had one common source and one common gate. MVCP, MVCN
       and MDIOO have gates of their own among VBP-, IREF- and CMFB-gated branches, the
       nfet cascodes have five sources, and the diodes need a drain-to-gate tie, so LVS
       would have failed with VCP on VBP, VCN on IREF, CMO on CMFB and FP on FN.
     - high
     - Each branch of an ``Array`` names its own gate and source nets (the array's G and
       S unless given) and can be a diode, whose drain is its gate. Every net has a metal
       4 column that joins its tracks in every row.
     - The four OTA arrays of ``cells/sweep.toml`` take their branches and nets from
       ``sizes.toml``, and ``tests/test_array.py`` holds every branch to its device there.
       ``signoff run signoff/primitives.toml`` passes LVS of all nine arrays, and the
       nets proof of ``make proofs`` puts every finger on its own branch's gate, source
       and drain.
   * - 25
     - A single-unit branch (MVCN) sits half a pitch from the centre of any even row,
       and ten odd-count branches share the sink array, so a centroid bound of "under half
       a pitch" would refuse the OTA's own array.
     - medium
     - Branches are marked matched or unmatched. A matched branch with an even count sits
       exactly on the centre, one with an odd count within half a pitch on each axis,
       and an unmatched one is held only to its size and nets. The generator refuses a
       placement that misses the bound.
     - The sink array (five rows) proves with its worst matched branch a third of a pitch
       off the centre on each axis (MHT2B, MBPN and MBCN at 7027 nm of the 10540 nm half
       pitch along the rows and 5927 nm of the 8890 nm half pitch across), and MVCN is
       printed as exempt (``python -m rislay.proofs array_ota_sinks``).
       ``tests/test_array.py`` refuses a fifth three-unit branch in a row of fifteen and
       takes four in a row of twelve, two of them exactly half a pitch off.
       ``tests/test_array_proofs.py`` holds the proof's verdict on odd branches to offsets
       worked out in the test.
   * - 26
     - On Magic's RC extraction of the OTA layout the supply nets carry resistor networks
       through every tap, well and contact row, 17,116 of its 22,860 resistors. A bench
       run took three to fifteen times a schematic run, which would have put the OTA's
       sign-off past its CI line, and with ngspice's default solver some runs ended in
       an overflow.
     - high
     - The rows run on the extraction with VDD and VSS lumped (``rislay/lump.py``,
       ``make extraction``): the resistors and capacitors between pieces of one supply
       net go, every other resistor and every other capacitor stays. Four decks use KLU.
     - ``make lump-compare`` writes ``doc/reports/lump_compare.md``, every bench at tt on
       both netlists (run L3 of ``doc/ota_fc.md``); ``tests/test_lump.py`` holds the
       lumping to a small case, and refuses a resistor that joins a supply to another
       net, an unknown line and a net that is no port.
   * - 27
     - On the extraction Newton started from the outputs' nodeset overflows the
       ``res_xhigh_po`` model's voltage coefficient at a few points, and the error voids
       the run. Inner nets' nodesets, gmin stepping at once and KLU each settled some run
       in a second operating point of the cell (outputs far from VCM) without an error.
     - medium
     - None kept: the decks start as on the schematic, and each row with a voided run
       stays on the pending list with its points. The second operating point is a finding
       for the rows on the extraction.
     - ``make ota-signoff``; the attempts are in the README, section "OTA sign-off on the
       layout".
   * - 28
     - Under KLU the schematic's power-up at ss, 85 C, 1.98 V ended with the outputs
       904 mV from VCM, where the default solver reaches 0.53 mV: the outcome of that
       ramp depends on the solver's path.
     - medium
     - The power-up deck keeps ngspice's default solver. The start-up margin at that
       corner is still to be shown.
     - Open: named in the closing note of issue 27, for the power-up rows on the
       extraction.
