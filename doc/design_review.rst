Design review
=============

The plan was read twice against the specification and the kit's process data, once before any design work and once during the first transistor cut; nothing was simulated in either reading. The landed first cut was then read a third time, with one static sensitivity deck run. Each row below is a failing case found that way, its severity, the fix taken into the design, and the test or run that covers it. The status of each run, with its figure, is in the status table at the end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Equal diode and compare NMOS move the trip by at least the NMOS plus PMOS threshold shift, about 75 to 90 mV at ss, more than the window.
     - High
     - A narrow compare NMOS against a wide, long diode cancels the NMOS term; sizes chosen from the device bench.
     - ``make devices``; trip rows at ss_cold and ff_hot
   * - R2
     - The extreme corners paired the passives so that they hid about 35 mV of the trip's rise.
     - High
     - ss_cold carries rppd and cap_cmim bcs, ff_hot wcs; the conventional pairing is a crossing run outside CI.
     - Trip and boost rows at both extremes
   * - R3
     - The rppd budget of ±5 mV was really ±25 to 35 mV, and 2 µm segments overfill the core.
     - Medium
     - Budget ±20 mV with small overdrive; 1 µm segments; the ±3 % width variation is stated as unsimulated margin.
     - Trip rows at both extremes; a ±3 % make target (not built yet)
   * - R4
     - A detect node collapsing while EVAL is low and a compare output slewing from one side give an 8 to 48 mV one-signed dynamic error.
     - High
     - Detect stage biased continuously; compare output equalised at the gain inverter's threshold while EVAL is low; dynamic offset printed.
     - ``trip.dyn_offset_mv`` at every corner
   * - R5
     - Boosted-node PMOS wells forward-biased at each boost's end.
     - High
     - Well tie and end-of-pulse order (driver off, WL low, precharge on, slow plate release).
     - ``boost.well_fwd_v`` below 0.3 V at every corner
   * - R6
     - WL reaches 1.68 to 1.77 V when the boost outlives the sag, over the 1.65 V gate limit.
     - High
     - BOOST_EN falls at the first valid low sample; ratio aimed at the window's centre.
     - ``boost.wl_stress_v``; sequencer bench (not built yet)
   * - R7
     - Stale or unknown FLAG samples after reset and range changes, truncated evaluations, and a range change that dropped the boost.
     - High
     - Asynchronous reset with synchronous release, EVAL from the kit's clock gate, RSEL registered at STROBE, discarded samples, BOOST_EN kept across a range change.
     - System bench; sequencer bench and reset test (not built yet)
   * - R8
     - BOOST_EN sampled at the WL_IN rise that it acts on leaves a half-boosted pulse near 0.72·VDD.
     - High
     - One latched node drives precharge, plate and driver; see case 1 of the second review.
     - ``boost.partial_pulses``
   * - R9
     - The system bench could not show that the memory works.
     - Medium
     - The row has precharge, write drivers and sense inverters; the bench writes and reads a pattern and its complement, boosted and not; the 1.20 V profile starts at 1.32 V.
     - ``function_tt`` and ``function`` rows (``system.errors``)
   * - R10
     - The trip searches alone would take most of the CI time budget.
     - Medium
     - A static .dc bracket of ±16 mV, then five held-rail probes to 1 mV.
     - CI log time; CPU time of one search in the design notes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A boost decision captured at WL_IN's fall acts one pulse late, can be arbitrarily old after an idle row (a stale boost at 1.32 V reaches about 1.68 V), and is undefined after power-up.
     - High
     - wlboost holds BOOST_EN in a latch that is transparent while WL_IN is low and closed through the pulse, and delays its drive until the latch has settled.
     - ``boost.partial_pulses`` with BOOST_EN swept across both WL_IN edges and a pulse after a long idle
   * - S2
     - A cross-coupled sg13_hv PMOS well switch never turns on, because the boost adds only 0.30 to 0.36 V against a threshold near 0.85 V, so the well floats.
     - High
     - The PMOS wells on the boosted node are tied to that node, with their capacitance counted in Cp.
     - ``boost.well_fwd_v``, also while the rail recovers from 1.00 to 1.32 V with the boost on
   * - S3
     - The system bench passes with the two range settings swapped, because the 1.15 V range change lies inside both windows.
     - Medium
     - The system bench holds the rail midway between the two trips it has just measured, switches RANGE_SEL both ways, and counts every pulse whose boost has not followed after four strobes.
     - ``system.errors`` (its range-check part)

Review of the first cut
-----------------------

The landed first cut (schematics, benches, sequencer, sign-off configuration and its figures) was read against the kit's model files, with one static sensitivity deck run at tt, 27 °C. Four findings held when checked. T2 corrects R2 and T3 corrects R6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Trip mismatch sigma of 48.7 and 57.2 mV against 12 mV. S is 0.21 and 0.19, and the 0.15 × 0.5 µm compare NMOS has 14.2 mV of threshold sigma weighted 3.2 and 3.8.
     - High
     - The compare NMOS grows to 24 matched fingers as separate instances, the compare PMOS to six matched fingers of each flavour, the diode to four matched fingers; the sizes are re-centred by a sweep over the five corners and three temperatures.
     - ``trip_sigma_1v10`` and ``trip_sigma_1v20``; ``make sigma-budget``; the device bench's narrow NMOS at L = 2, 5 and 10 µm
   * - T2
     - The locked corners paired rppd so that it cancelled the transistors' shift; ff transistors with typical rppd put the 1.20 V trip near 1.29 to 1.30 V at 125 °C.
     - High
     - Each extreme corner runs with rppd at both ends (five corners); the detector is re-centred over them.
     - Trip and flag rows at the five corners
   * - T3
     - The kit limits every terminal pair of an sg13_lv device to 1.6 V, not 1.65 V; the boost firing at 1.27 V peaked at 1.636 to 1.652 V.
     - High
     - Boost ratio near 1.23, with a cap_cmim on the boosted node so that its capacitance follows the cap_cmim corner; the kit's SOA warnings are counted.
     - ``boost.wl_peak_v`` below 1.6 V at every corner (own row); ``boost.soa_warnings`` and ``system.wl_max_v``
   * - T4
     - The current bench left the wordline stage idle; with WL_IN pulsing every strobe the first cut drew 10.91 µA against 10 µA.
     - Medium
     - The current bench also runs with WL_IN pulsing every strobe and BOOST_EN low; the detect string drops toward its 3 µA budget.
     - ``current.idd_avg_ua`` (locked row, WL_IN idle) and the pulsing figure

Status
------

Each finding, the run that shows it and that run's figure now. ``signoff sim`` runs are single benches of signoff/maytrip.toml; the schematic figures come from the runs named in the design notes, and the extracted figures from the CI run of ``signoff run`` that the README names. Rows that no locked row judges are printed by their bench in every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 40 22

   * - #
     - Run that shows it
     - Figure now
     - Status
   * - R1
     - ``make devices``; trip rows at the five corners
     - Device shifts in the design notes; trips 1.0561 to 1.1521 V (1.10 V setting) and 1.1470 to 1.2659 V (1.20 V setting) on the whole core's extraction, 1.0546 to 1.1519 V and 1.1482 to 1.2629 V schematic (single-bench runs on 65d955d)
     - Met after the fourth attempt (doc/trip-attempts/); after the first three, 2 and 3 of 15 points lay outside their windows
   * - R2, T2
     - Trip, flag and boost rows at the five corners
     - Each extreme corner runs with rppd at both ends; the conventional pairing ran as a crossing (``make crossings``)
     - Corners in place; trip rows open
   * - R3
     - ``make rppd-width``
     - Trip shift with every segment 3 % narrower and wider, in the design notes
     - Recorded as unsimulated margin
   * - R4
     - ``trip.dyn_offset_mv`` at every corner
     - +0.5 to +2.5 mV on the schematic and −2.5 to +4.5 mV on the whole core's extraction at the 30 trip points (single-bench runs on 65d955d); earlier −0.5 to −29.5 mV extracted, from clock lines coupling into VOUT, CMP and PMID (design notes, third attempt)
     - Met
   * - R5, S2
     - ``boost.well_fwd_v`` (own row ``boost_well_forward``)
     - 0.134 to 0.142 V against 0.3 V (CI run of 00a1b53)
     - Met
   * - R6, T3
     - ``boost.wl_peak_v`` (own row ``wl_peak_gate_limit``), ``boost.wl_stress_v``, ``system.wl_max_v``
     - 1.5537 to 1.5586 V at 1.27 V and 1.6026 to 1.6049 V at 1.31 V against 1.6 V; 1.6147 to 1.6171 V with the boost firing at 1.32 V; highest WL over the system profile 1.430 to 1.550 V (system bench on 65d955d; the boost figures from the CI run of 00a1b53)
     - Peak met at 1.27 V; 1.31 V and the stress at 1.32 V open, listed
   * - R7, S3
     - System bench (rows ``function_tt`` and ``function``); sequencer bench and reset test
     - system.errors = 0 at the five corners (extracted core, system bench on 65d955d); range_errors = 0; sequencer bench and reset test 0 failures (``make seqbench``)
     - Met
   * - R8, S1
     - ``boost.partial_pulses`` and ``boost.stale_pulses`` (own rows)
     - 0 at the five corners
     - Met
   * - R9
     - Rows ``function_tt`` and ``function``
     - 256 bits read at each corner, 0 wrong (extracted core)
     - Met
   * - R10
     - CI log time; one extracted trip search timed at ss, 125 °C
     - Whole CI 1132 s on 8 cores; one extracted search 47 s of CPU with 11 probes at ss, 125 °C (26.5 s with 5 probes on an earlier layout). Since the three-probe search that decides on the second evaluation (design notes, failures 60 and 61): whole CI 1415 s and 148.9 CPU minutes (caea1e6), 1262 s and 134.3 CPU minutes (0530c20), 1423 s and 154.9 CPU minutes with the trip bench's fast steps (00a1b53); one extracted run at ss_cold_rhigh and 125 °C, search and flag steps together, 16.9 s of CPU (two runs 33.7 s, ``signoff sim signoff/maytrip.toml trip --corner ss_cold_rhigh --at temp=125``, with other runs sharing the machine)
     - CI within its 30-minute aim on the machine of those runs; on one about twice as slow the CI run of d430593 took 2689 s and 296.5 CPU minutes, over both limits (design notes, run time); the extracted search within its 20 s budget since failure 61
   * - T1
     - ``trip_sigma_1v10`` and ``trip_sigma_1v20``; ``make sigma-budget``
     - 4.45 and 5.21 mV over 30 samples on the whole core's extraction (single-bench run on 65d955d); 5.07 and 5.51 mV schematic
     - Met
   * - T4
     - ``current.idd_avg_ua`` (locked row) and the own rows idd_idle_1v10, idd_pulsing_1v10, idd_idle_1v20 and idd_pulsing_1v20
     - 5.15 µA with WL_IN idle and 7.28 µA with WL_IN pulsing every strobe, tt, extracted core, at the 1.10 V setting alone; since U6 (below), 5.761 and 7.322 µA idle and 8.049 and 9.611 µA pulsing at the 1.10 and 1.20 V settings (current bench on 65d955d, with the gain inverter four times as wide)
     - Met
   * - Core wiring
     - signoff/detector_core.toml, the whole core against spice/detector.spice; every row on its extraction
     - The unwired core failed LVS; the wired core has 0 DRC errors and an LVS match (``signoff run signoff/detector_core.toml --only drc,lvs`` on 65d955d)
     - Met
   * - Rail step
     - ``trip.flag_errors``: steps to 30 mV past the trip from 1.32 V, 1.00 V and 30 mV beyond
     - From 1.32 and 1.00 V late at all 30 points; none with a four times wider gain inverter (extracted)
     - Met
   * - Boost junction
     - ``boost.boosted_peak_v`` and ``boost.soa_warnings``
     - The boosted node peaks at 1.5543 V at 1.27 V and 1.6031 V at 1.31 V (own row boosted_node_junction_limit); on the accepted waveform no transistor pair of the stage is over the kit's limits at 1.08 and 1.27 V, and 4 or 5 are at 1.31 V (own row boost_soa_peaks; CI run of 00a1b53)
     - Met at 1.08 and 1.27 V; 1.31 V open, listed

Review of the architecture changes
----------------------------------

Two changes of the second cut alter the plan: the compare pair stays biased while the detector is enabled, with only its output equalised while EVAL is low, and a boosted pulse takes WL to VDD through a direct driver before the boost driver joins and the plate rises. A reviewer with no part in them, given the specification, the plan and the two changed netlists, worked cases through them with single-bench runs (``signoff sim signoff/maytrip.toml boost`` at ff_hot_rhigh, 1.27 V and ss_cold_rlow, 1.08 V; ``current`` at tt) and small decks of its own that include the project's netlists. That first part did not run the trip bench, mismatch, the equaliser delay at ff and −40 °C or the system bench, because a configuration file was mid-merge when the trip run started. The rest was worked afterwards by the designers of the two changes, not by an independent reviewer: they read every trip, mismatch and system run of the CI run of 25bcca7 (``bash .ci/run`` on a fresh clone, extracted detector core, schematic boost stage), which carries both changes, and ran one deck for the equaliser at ff and −40 °C (below).

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
   * - A1
     - End of every boosted pulse at ff_hot_rhigh, VDD 1.27 V: DRIVER_GATE falls to −0.18 V while BOOSTED is near 1.53 V, so the driver-gate PMOS XM3 (sg13_hv, bulk on BOOSTED) sees 1.713 V drain to bulk against 1.6 V; the kit's SOA check prints 183 lines for it (1.456 V at ss_cold_rlow, 1.08 V). The node's own row passes because it judges BOOSTED alone
     - Kit limit, every boosted pulse at the top of the 1.20 V window
     - Fixed: an sg13_hv NMOS XM13 in series above the pull-down XM10, gated by DRIVER_GATE, so WL falls only once the driver is off, and the driver-gate inverter's NMOS XM4 gated by D3 with its source on PULL_DOWN (design notes, failures 43 to 46). No row counts the SOA lines, because they include Newton iterates that ngspice rejected
     - Boost bench at the five corners and ff at −40 °C, 1.27 V, run by the designers of the fix: DRIVER_GATE's minimum −0.012 to −0.022 V, XM3 at most 1.579 V drain to bulk
   * - A2
     - The boost bench's pulse at VDD 1.32 V: BOOSTED 1.647 V and WL 1.649 V at ff_hot_rhigh (1.630 and 1.640 V at ss_cold_rlow), so every sg13_hv device on BOOSTED passes 1.6 V drain to bulk (XM10 1.649 V, level-shifter NMOS drains 1.604 to 1.644 V, XM3 1.780 to 1.786 V); the junction row runs only at 1.08 and 1.27 V
     - Kit limit, in the rail-recovery case
     - The datasheet's rail-slew condition must cover the sg13_hv junctions as well as WL's sg13_lv limit; the boost itself exceeds 1.6 V at 1.32 V (boost_wl_stress), listed
     - ``boost.wl_stress_v`` 1.6486 V (ff_hot_rhigh), 1.6395 V (ss_cold_rlow)
   * - A3
     - The clocked trip's dynamic offset (clocked less static trip) lies outside the ±5 mV budget at 18 of the 30 extracted trip points of the CI run of 25bcca7, all negative, worst −29.5 and −23.5 mV at ss_cold_rhigh and 125 °C; with the compare pair biased between decisions CMP is driven by the fixed, weak pair alone, so a kick from a clock line costs the same however CMP is loaded
     - Budget of the trip, worst at ss and 125 °C where it takes the trip out of its window
     - Not a fault of the change on the schematic (−3.5 mV there at ss_cold_rhigh, 125 °C). Fixed in the layout and the latch: the compare redrawn with its clock logic in a tier of its own and a short VOUT, and the latch's input NMOS widened so that its threshold sits near the gain inverter's output (design notes, extraction shift removed)
     - Trip bench at the five corners, −40, 27 and 125 °C, extracted core (dyn_offset_mv): −2.5 to +0.5 mV in the CI run of the fixed version (1508 s)
   * - A4
     - The system profile's highest WL is 1.610 V at ff_hot_rlow and 1.597 V at ss_cold_rlow, where the boost outlives the sag as the rail recovers at 250 mV/µs; the case of A2 inside the whole circuit
     - Kit limit, rail-recovery case
     - No fix in the boost order; the datasheet's rail-slew condition bounds it (listed with A2, boost_wl_stress)
     - System bench, ``system.wl_max_v``, five corners

Cases tried that held: the compare and gain inverters draw 0.81 µA with EVAL high and 1.19 µA equalised at tt, 1.20 V (about 1.0 µA on average, inside the 1.5 µA line, although that line's "on while EVAL is high" no longer describes the design; 2.2 µA equalised at 1.40 V); the detect string draws 2.65 µA; the equaliser turns on 1.74 ns (ff, 125 °C, 1.32 V) and 2.19 ns (ss, −40 °C, 1.00 V) after EVAL's fall, against at least 1 ns; VCMP is within 0.74 mV of final 100 ns after EN rises and the first flag is right at ff, 125 °C and ss, −40 °C; VCMP dips 4.7 mV about 2 ns after EVAL falls, after the latch has fired; with the new order the boost follows VWL = VDD·(2Cb + Cp + Cw)/(Cb + Cp + Cw) and gives 1.316 to 1.338 V at 1.08 V and 1.210 V at ss, −40 °C, 1.00 V; no p+ area rose above its well (0.261 V at most); BOOST_EN moved ±0.2 ns about both WL_IN edges gave no partial or stale pulse.

Cases tried in the second part that held (CI run of 25bcca7 unless named):

- Trip bench, 30 points (five corners, −40, 27 and 125 °C, both settings), extracted core: every search ended with a bisected trip and 0 wrong first flags after the 30 mV steps each way (flag_1v10 and flag_1v20 are 0 at every point); the trip window misses at ss_cold_rhigh and 125 °C and at ff_hot_rlow (1.20 V setting) are the ones listed with the trip rows, and are not caused by either change (the schematic gives 1.020 and 1.113 V there against 0.994 and 1.094 V extracted).
- Mismatch, 30 samples at tt, extracted core: trip sigma 5.49 mV (1.10 V setting) and 6.93 mV (1.20 V setting) against 12 mV.
- System bench at the five corners (extracted core, schematic boost stage): system.errors 0 everywhere (no boost disagreeing with the rail, no range-change miss, no bit read back wrong).
- Equaliser at ff and −40 °C, a crossing that no locked corner holds: a deck of the trip bench's circuit at the ff process, −40 °C, rail held at 1.32 V and 1.00 V, EVAL from the kit buffer, measured the time from EVAL's fall to EQ's rise and to the latch's internal eval_n rise (which closes the latch). With the schematic compare EQ turns on 1.07 ns (1.32 V) and 1.54 ns (1.00 V) after EVAL's fall; with the extracted compare of the CI run 3.69 and 5.60 ns. The latch closes 0.11 ns after EVAL's fall in both, so the equaliser never reaches VOUT while the latch is open; the margin is 0.96 ns at the schematic's fastest point. The trip bench's searches at ff_hot_rlow and −40 °C (1.148 and 1.273 V, dynamic offset −1.5 and −0.5 mV, extracted) show no wrong decision there.
- Supply current at tt, 1.20 V: 5.15 µA (idd_avg) against 10 µA.

With these, every run that the review named has been made. The runs above were of the design before A1's fix, the compare's redrawing and the latch's wider input. The CI run of the version that carries all three (1508 s) gives: 0 wrong first flags at all 30 trip points, dynamic offsets of −2.5 to +0.5 mV, trip sigma 4.98 and 6.36 mV, system.errors 0 at the five corners, and system.wl_max_v 1.625 V at ff_hot_rlow (the case of A2 and A4). The equaliser deck at ff and −40 °C, rerun on the redrawn compare's extraction from that CI run, gives EQ 2.35 ns (1.32 V) and 3.52 ns (1.00 V) after EVAL's fall, with the latch closed 0.11 and 0.20 ns after it.

Review of the drawn core, the model and the logic
-------------------------------------------------

One reviewer read the landed project, ran four short decks and one KLayout read of a clean-clone CI build, and tried the main command on a fresh clone as a new user would; a second reviewer ran static sweeps of the detector for structural routes to the trip window. Six findings held. U1, U3, U5 and U6 were fixed first, and U4 after them, together with the fourth attempt at the trip window, which meets the trip rows; U2 last: the boost stage is drawn and signed off alone, and its 1.31 V rows stay open after three attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that shows it, and its figure
   * - U1
     - ``bash scripts/run.sh`` on a fresh clone with an empty HOME stopped after 2 s: "layout of detect: there is no file build/gds/detect.gds". It built netlists and the sequencer but not the drawn cells that signoff/maytrip.toml names, and CI never ran it
     - High
     - run.sh draws the cells (``make layout``) before its run, prints each step, runs the system bench at tt into a folder of its own and fails on a missed row or a run with no figures; .ci/run runs it in a fresh clone beside scripts/test.sh and prints its log
     - ``bash scripts/run.sh`` in a fresh clone with an empty HOME: 581 s, system.errors 0, 256 bits read (tt, extracted core, schematic boost stage); in CI: the CI run of 0530c20 (1262 s) ran it in a fresh clone beside scripts/test.sh: 747 s, exit 0, system.errors 0 of 19 judged pulses and 256 bits
   * - U2
     - A rail held just below a corner's own 1.20 V trip keeps every pulse boosted: WL 1.6108 V and a kit sg13_lv PMOS in the boost stage at Vds 1.655 V at fs, −40 °C and 1.309 V; WL 1.6048 V at ff, −40 °C and 1.300 V
     - High
     - Open after three recorded attempts: the stage is drawn (layout/wlboost.py) and signed off alone (signoff/wlboost.toml); the boost rows also run at 1.31 V; ``make crossings`` fires the boost at each crossing's own 1.20 V trip; a new figure, scripts/soa_peaks.py, reads every transistor's terminal pairs on the accepted waveform. Cb and Cx at 1.5 times the area, centred on the extraction, met every boost row at 1.31 V but left a boosted pulse short of the whole-circuit bench's 1.20 floor at ss_cold near 1.00 V; the ratio was raised for that locked row, and the 1.31 V rows stay pending. With the extraction in every row CI ran over its budget, so signoff/maytrip.toml simulates the stage's schematic with its extraction's wire loads (design notes, "Boost ratio held under 1.6 V" and failures 69 to 79)
     - ``signoff sim signoff/maytrip.toml boost`` on the extraction at the second attempt: WL's peak and BOOSTED's at most 1.5985 and 1.5982 V at 1.31 V, wl_high 1.3027 to 1.3157 V; at this version (schematic with the extraction's loads): 1.6026 to 1.6049 V at 1.31 V, pending, every other boost row met; ``signoff run signoff/wlboost.toml``: DRC clean, LVS matched (113 devices), the planted fault wlboost_well_margin caught by DRC
   * - U3
     - The 'tool:' row on netlist labels was not true: signoff labels a row "schematic" when any cell that its bench simulates has no layout, here the kit's buffers around the benches and the boost stage's schematic
     - Low
     - Row dropped from signoff/pending; the README and the datasheet say what the label means and which cells give it to each row
     - signoff/pending without the row; the spec check's notes of the CI run name the cells
   * - U4
     - The diode and the compare NMOS are not one matched group: their arrays' centroids lie about 57 µm apart in the drawn core, and the kit's mismatch model has no gradient term
     - Medium
     - Fixed after U1, U3, U5 and U6: the compare cell is mirrored so that its NMOS arrays sit at its bottom, and the detect cell draws the diode in two halves, each between dummies, on either side of it at the height of the compare fingers' centroid; the compare's PMOS arrays gained dummies; layout/detector_core.py takes one written-out floorplan, with the search over cell forms removed, and prints the centroid distance read back from the drawn GDS (design notes, "Diode and compare NMOS as one group"). A fourth static sizing search ran before it, and its sizing was then adopted and the group drawn again for it: four diode fingers of 7.8/7.38 µm in two halves, 24 compare NMOS fingers of 0.49/0.97 µm over a 30 kΩ rppd source degeneration, the compare no longer mirrored, its arrays above the resistor and its clock logic in the top tier (doc/trip-attempts/fourth-attempt.md; design notes, failures 65 to 68)
     - ``make layout``: diode and compare NMOS centroids both at (95.570, 32.695) µm, 0.00 µm apart; in the CI run of d60b97b (1259 s, 127.4 CPU minutes) every cell passed DRC, LVS and extraction, tap_bridge_open was caught by LVS, and both configurations ended SIGNOFF PASS: the trip rows gave 1.0495 to 1.1538 V and 1.1425 to 1.2612 V, met, with a sigma of 4.86 and 5.11 mV; the extracted trip lies within −0.60 to +2.00 mV of the schematic's and the dynamic offset within −0.5 to +2.5 mV at all 30 points (``signoff sim signoff/maytrip.toml trip``, with and without ``--schematic``). On the first redraw (CI run of edfb0b6) the trip rows still missed, with a sigma of 6.44 and 8.07 mV, whose cause was not investigated
   * - U5
     - The shipped model held tt at 27 °C only, with no temperature input (−30.4 and +56.7 mV from the tt transistor trips at −40 and 125 °C, 1.10 V setting), and its offsets came from a whole-core search at the trip that the model row then judged
     - High
     - The package holds the five corners (CORNER parameter) and each line's quadratic temperature term from block runs at −40, 27 and 125 °C; the diode's node adds its weak-inversion drain term (design notes, failure 57); the offsets come from runs held at the settings' nominal rails; the model bench judges the model at the trip rows' 15 points and at 0 and 85 °C (own row model_heldout); the planted fault model_temperature_term_dropped drops the temperature terms from the generator
     - Model bench, extracted cells (``make model-package``): model_1v10 and model_1v20 at most 1.12 and 2.00 mV, model_heldout at most 7.95 mV (ff_hot_rhigh, 85 °C, 1.20 V setting); in the CI run of 0530c20 the same three figures (model_1v10 at ff_hot_rlow, −40 °C; model_1v20 at ff_hot_rhigh, 125 °C), and the planted fault model_temperature_term_dropped caught by model_heldout at 47.51 mV (ss_cold_rhigh)
   * - U6
     - The current bench ran only the 1.10 V setting; at VDD 1.20 V with the 1.20 V setting the compare output rests near mid-rail (6.78 µA idle, 9.00 µA with WL_IN pulsing, schematic)
     - Medium
     - The current bench runs both settings, WL_IN idle and pulsing, under four own rows at 10 µA; the first run gave 10.159 µA extracted at the 1.20 V setting with WL_IN pulsing, from the latch's capture stack, whose input pair was then lengthened to 1 µm (design notes, failure 59)
     - Current bench at tt: 5.240, 7.458, 6.610 and 8.828 µA extracted (idle and pulsing, 1.10 V then 1.20 V setting), 4.407, 6.625, 5.842 and 8.058 µA schematic (``signoff sim signoff/maytrip.toml current --corner tt``); in CI: the CI run of 0530c20 gives the same four extracted figures, each own row met

The review's minor remarks: the README's schematic column now holds this version's runs or is left empty with its reason; the system bench counts a pulse as boosted only at 1.20 × VDD or more (its counting test has a known-answer case at 1.15 × VDD); the compare's PMOS arrays have dummies and the layout script draws one written-out floorplan since the redraw for U4; the trip rows' "falling rail" wording is the locked file's and stays as it is, while the bench holds each probe's rail.

