# Maytrip

Maytrip is a clocked supply-region detector with a bootstrapped SRAM wordline boost, for the SRAM macro of a DVFS core on IHP SG13G2. Once every 10 MHz strobe it decides whether the core rail has sagged below a pin-selected trip point of 1.10 V or 1.20 V. After two agreeing decisions it raises SAG, and the wordline boost stage then drives the row's wordline about 0.23·VDD above the rail. It uses no reference and no trim: an rppd resistor over a diode-connected sg13_lv NMOS makes a detect node that moves slowly with the rail, and a clocked compare inverter, whose switching point rises with the rail faster, judges that node. The technique follows Section 2.2.1 (adaptive voltage detector) and Section 2.2.2 (wordline boost circuit) of "A readout circuit with cell output slew rate compensation for 5T single-ended 28 nm CMOS SRAM" (Wang, Su and Wang, Microelectronics Journal), moved to SG13G2 at 1.00 to 1.32 V and turned round so that it boosts when the rail sags.

## Block diagram

```
 VDD --+--[header]--rppd x79--TAP_HI--rppd--VDET--+          detect
       |                          |                |
       |                          +----[rangesw]---+--> VCMP   (RSEL picks VDET or TAP_HI)
       |                                      |
       |                              diode NMOS 4 x 7.67/3.22
       |
       |   VCMP --> [compare inverter, biased, output equalised while EVAL is low] --> [gain inverter]
       |                --> VOUT --> [latch, fires at EVAL fall] --> FLAG
       |
       |   STROBE, RST_N, RANGE_SEL --> [maytrip_seq] <-- FLAG
       |                                  EN, EVAL, RSEL --> detector core
       |                                  BOOST_EN (= SAG)
       |
       |   WL_IN, BOOST_EN --> [wlboost: cap_cmim bootstrap, sg13_hv switches] --> WL --> SRAM row
```

| Block | Source | Function |
|---|---|---|
| detect | cells/detect.sch | rppd string over the diode, biased while EN is high |
| rangesw | cells/rangesw.sch | passes VDET (1.10 V setting) or TAP_HI (1.20 V setting) to VCMP |
| compare | cells/compare.sch | compare inverter (24 matched NMOS fingers against a series sg13_hv and sg13_lv PMOS) with a gain inverter; its output is equalised between decisions |
| latch | cells/latch.sch | master-slave latch fired by EVAL's fall; FLAG high means the rail has sagged |
| wlboost | cells/wlboost.sch | bootstrapped wordline driver with its boost decision latched while WL_IN is low |
| detector | spice/detector.spice | the detector core: detect, rangesw, compare and latch |
| maytrip_ana | spice/maytrip_ana.spice | the analog top: detector core and wordline boost |
| maytrip_seq | rtl/maytrip_seq.sv | strobes the detector, registers the range, debounces FLAG into BOOST_EN |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | monitored rail, 1.00 to 1.32 V |
| STROBE | in | 10 MHz, 50 % duty; must run while WL_IN runs, since BOOST_EN holds when it stops |
| RST_N | in | asynchronous reset, released at a STROBE rise |
| RANGE_SEL | in | 0 selects the 1.10 V trip, 1 the 1.20 V trip; sampled at each STROBE rise |
| WL_IN | in | wordline pulse from the row decoder |
| WL | out | wordline to the row, boosted while SAG is high |
| SAG | out | high while the debounced decision is that the rail has sagged |

## Results

![Drawn detector core](doc/detector_core.png)

The drawn detector core (detect, rangesw, compare and latch, `make layout-png`) is 151.84 µm × 102.08 µm, against the architecture's 80 µm × 50 µm aim. The diode and the compare NMOS, whose difference sets the trip, stand as one common-centroid group: the compare cell's four 6-finger NMOS arrays sit in its bottom tiers, and the detect cell draws its four diode fingers in two halves of two, each between two dummies, on either side of the compare cell at the height of the compare fingers' centroid, joined by a VDET bridge along the bottom. `make layout` reads the two arrays' gate areas back from the drawn GDS and prints their centroids: at (94.970, 33.455) and (94.970, 33.453) µm, 0.00 µm apart. Both compare PMOS arrays carry a dummy finger at each end, and beside the thin-oxide array stands M26, the PMOS that holds CMP to the rail (design notes, "Rail step just before an evaluation"). The compare NMOS's source degeneration resistor lies below its arrays, away from the clock logic, which has the top tier to itself; the gain inverter and equaliser stand alone in their tier, EQ's riser keeps 4.5 µm from CMP's wiring, and VSS tracks part the clock tracks from CMP where both must share a channel.

The core's top cell, detector (build/gds/detector.gds), wires the four cells and carries the six pins of spice/detector.spice: VDD on a Metal4 bus and EVAL on a Metal4 line above the cells, EN, RSEL and FLAG on Metal5 at the top edge, VSS on Metal1 over the substrate tie along the bottom. Each port leaves its cell at the ring. VDET and TAP_HI run on Metal3 from the detect body to the range switch's risers, and VCMP from the range switch into the compare below its gain tier, all left of the compare and clear of EVAL and the clock logic: the whole core's extraction puts no capacitance between any of the three and EVAL or a clock net of the compare or latch. VOUT runs from the gain tier to the latch, which stands mirrored beside the compare, its top just below VOUT's track. signoff/detector_core.toml signs off the core itself against spice/detector.spice, beside each of its cells: zero DRC errors and an LVS match for all five, and the project's own rule script finds nothing in them.

![Drawn boost stage](doc/wlboost.png)

The wordline boost stage is drawn too (layout/wlboost.py, `make layout-wlboost`, `make layout-wlboost-png`): 75.5 µm × 30.8 µm, one row of the kit's standard cells from the kit's own GDS, a channel of Metal3 tracks, and above it the plate driver, the three capacitors and the sg13_hv devices, whose seven PMOS on BOOSTED share an n-well tied by its own N+ ring to BOOSTED, inside a P+ ring; BOOSTED's metal keeps 2 µm from WL_IN, PLATE_N and PLATE wherever they run side by side. signoff/wlboost.toml signs it off alone: zero DRC errors, an LVS match of its 113 devices with the kit's standard cells flattened, its extraction, one row on the stage alone (the boosted level at 1.08 V: 1.3095 V at ss_cold to 1.3229 V at ff_hot, extracted, `signoff run signoff/wlboost.toml` on this sizing) and a planted layout fault that DRC catches. The rows of signoff/maytrip.toml simulate its schematic with the wire loads of its extraction (`make wlboost-loaded`), not the extraction itself: with it, CI ran over its 30-minute and 180-CPU-minute budget (signoff/pending).

Figures are given twice where the row is about the drawn core. The extracted column comes from single-bench runs on commit 65d955d, `signoff sim signoff/maytrip.toml BENCH` (trip at every corner without mismatch samples and at tt with them; current at tt; system at the five corners), and from `make model-package` for the model rows; there the detector core is simulated from the capacitance-only extraction of the whole drawn core, the wiring between its cells included, and the boost stage from its schematic with the wire loads of its extraction, as `signoff run signoff/maytrip.toml` does. The schematic column comes from the same runs with `--schematic` (trip at every corner and at tt with mismatch samples; current and system at tt), and from `signoff sim signoff/detector_core.toml core_static --schematic` for the core alone. The extracted trip lies within −2.60 to +3.00 mV of the schematic's at the 30 points (the bench brackets each trip to 1 mV); at 5 points it lies more than the architecture's 2 mV extraction budget from it (signoff/pending). The boost bench simulates no drawn detector cell, so its one run serves both columns; the boost rows' figures and the rows of the project's own on the boost stage come from the CI run of commit 0b58c49, whose boost stage, boost bench and scripts this version carries unchanged. The corners are the locked five: tt (1.20 V, 27 °C), ss_cold_rlow and ss_cold_rhigh (ss, 1.00 V, −40 °C, rppd bcs or wcs, cap_cmim bcs) and ff_hot_rlow and ff_hot_rhigh (ff, 1.32 V, 125 °C, rppd bcs or wcs, cap_cmim wcs). The trip and flag rows also run each corner's process at −40, 27 and 125 °C. The flag rows step the rail to 30 mV past the trip each way, from 30 mV past it on the other side and from the ends of the rail range (1.32 V down, 1.00 V up), with 10 ns edges that end 10 ns before an EVAL rise and with 1 ns edges that end 2 ns before one.

| Row | Limit | Schematic | Extracted core | Status |
|---|---|---|---|---|
| Trip, 1.10 V setting | 1.03 to 1.17 V | 1.0546 to 1.1519 V | 1.0561 to 1.1521 V (ff_hot_rhigh at 125 °C; ss_cold_rlow at −40 °C), 17.9 mV from the nearest edge | met (fourth attempt, doc/trip-attempts/) |
| Trip, 1.20 V setting | 1.13 to 1.27 V | 1.1482 to 1.2629 V | 1.1470 to 1.2659 V (ff_hot_rhigh at 125 °C; ss_cold_rlow at 125 °C), 4.1 mV from the nearest edge | met (fourth attempt) |
| Trip within ±40 mV of nominal (stretch) | 1.06 to 1.14 V, 1.16 to 1.24 V | 6 and 7 of 15 outside | 5 of 15 (1.10 V) and 7 of 15 (1.20 V) outside | missed, gates nothing |
| Trip mismatch sigma at tt, 30 samples | 12 mV or less | 5.07 mV (1.10 V), 5.51 mV (1.20 V) | 4.45 mV, 5.21 mV | met |
| Wrong latched flags after a step to 30 mV past the trip | 0 | 0 | 0 at every corner and temperature and in the 60 mismatch samples | met |
| Boosted wordline at VDD 1.08 V, 16-cell row | 1.30 to 1.45 V | 1.3079 V (ss_cold) to 1.3193 V (ff_hot), boost stage's schematic with its extraction's wire loads | (as the schematic column) | met |
| Wordline peak, boost firing at 1.27 V (reported) | none | 1.5537 to 1.5586 V | (as the schematic column) | reported |
| Wordline and boosted node peaks, boost firing at 1.31 V (own rows) | below 1.6 V | 1.6026 to 1.6049 V and 1.5987 to 1.6031 V | (as the schematic column) | missed, listed in signoff/pending (three attempts recorded) |
| Analog supply current, 10 MHz, 1.20 V, tt, WL_IN idle (locked row; 1.10 V and 1.20 V settings) | 10 µA or less | 5.08 and 6.69 µA | 5.76 and 7.32 µA | met |
| The same with WL_IN pulsing every strobe, BOOST_EN low (own rows) | 10 µA or less | 7.37 and 8.97 µA | 8.05 and 9.61 µA, 0.39 µA under the limit | met |
| Whole circuit through the rail profile, tt | 0 wrong | 0 wrong of 16 judged pulses and 256 bits | 0 wrong of 16 judged pulses and 256 bits | met |
| Whole circuit through the rail profile, every corner | 0 wrong | not run on the schematic at every corner in this version (about 10 CPU minutes a corner) | 0 wrong at the five corners (15 to 19 judged pulses, 256 bits each) | met |
| Model trip against the transistors, −40, 27 and 125 °C | within 10 mV | (the model bench runs on the extracted core) | −6.06 to +3.95 mV at the five corners, both settings | met |
| Model trip against the transistors, 0 and 85 °C (own row) | within 10 mV | (as above) | −2.75 to +4.10 mV | met |
| Sequencer bench, reset test | 0 failures | | 0 failures around the tt model (`make seqbench`) | met |
| Sequencer setup and hold slack, slow and fast corners, 5 % derate | 0 ns or more | | 1.529 ns and 0.119 ns (routed and extracted, `signoff sim signoff/maytrip.toml seqflow`) | met |
| Sequencer routing violations | 0 | | 0 | met |
| Core alone: static trip, 1.10 V setting (signoff/detector_core.toml) | 1.03 to 1.17 V | 1.0521 to 1.1514 V (`signoff sim signoff/detector_core.toml core_static --schematic`) | 1.0526 to 1.1516 V (`signoff sim signoff/detector_core.toml core_static`) | met |

signoff's spec table (spec/table.md) and values.csv label a row "schematic" when any cell that its bench simulates has no layout; that is the tool's definition, and its spec check prints a note naming those cells. The detector core is simulated from its whole extraction in every row, so the label comes from the other cells: the kit's sg13g2_buf_1 and sg13g2_buf_2 that drive EN, RSEL and EVAL and load FLAG in the trip, flag and mismatch rows; the boost stage (wlboost) with the kit's sg13g2_buf_1, sg13g2_dlygate4sd3_1 and sg13g2_or2_1 around it in the boost rows; the boost stage with sg13g2_buf_1 and sg13g2_buf_2 in the current rows; the boost stage with sg13g2_inv_1, sg13g2_buf_1, sg13g2_buf_2 and sg13g2_buf_4 in the system rows; and the boost stage, a cell of the model bench, in the model rows. The sequencer's rows read "configured", since their benches simulate no netlist. Each run's cells.spice names the netlist of every cell.

Rows of the project's own on the boost stage, from the CI run of commit 0b58c49 (boost stage's schematic with its extraction's wire loads): the highest forward bias of a p+ area over its well in the boost stage is 0.134 to 0.142 V (below 0.3 V); no wordline pulse was partly boosted or used a stale decision at 1.08, 1.27 and 1.31 V; the wordline and the boosted node stay below 1.6 V at 1.08 and 1.27 V (1.5586 V at most) but not at 1.31 V (above); and on the accepted waveform no transistor pair of the stage exceeds the kit's limits at 1.08 and 1.27 V, while 4 or 5 do at 1.31 V, by 2 to 35 mV (scripts/soa_peaks.py; pending).

![Routed sequencer](doc/maytrip_seq.png)

The sequencer is placed and routed on the kit's standard cells by the stock OpenROAD flow (`make seqflow`, flow/seq_flow.sh): 33 cells with the kit's clock gate kept, in a 96.2 µm square die, 0 routing violations. OpenSTA times the extracted layout at the slow and fast corners with 5 % derates: worst setup slack 1.529 ns (EVAL within 2 ns of STROBE), worst hold slack 0.119 ns; the outputs EN, RSEL and BOOST_EN arrive 0.86 ns after STROBE's rise at the slow corner, against 10 ns allowed. The figures come from `signoff sim signoff/maytrip.toml seqflow --out build/sf` on this version; the design notes give the constraints.

Figures that no locked row judges, from the same runs (trip and system benches on commit 65d955d, boost bench of the CI run of 0b58c49): the dynamic offset of the clocked compare (clocked less static trip) is −2.5 to +4.5 mV extracted and +0.5 to +2.5 mV on the schematic at all 30 trip points, within its ±5 mV budget; the wordline reaches 1.6147 to 1.6171 V with the boost firing at 1.32 V, above the kit's 1.6 V sg13_lv limit, and 1.550 V at most over the system profile (ff_hot_rlow; 1.430 to 1.550 V at the five corners), where the boost outlives the sag as the rail recovers; with the boost firing at 1.32 V the stage's sg13_hv drain junctions reach 1.641 to 1.647 V, over their 1.6 V limit. These are listed in signoff/pending with the datasheet's rail-slew condition that bounds them, as are the crossings outside CI that miss a window (design notes).

## Use

Two commands do all the set-up on a fresh machine of this project's kind, where the kit lives under $PDK_ROOT (default /opt/pdk):

```
bash scripts/run.sh     # the whole circuit through its rail profile at the typical corner
bash scripts/test.sh    # builds everything, runs the project's tests and signs off
```

`scripts/run.sh` netlists the schematics, compiles the sequencer for ngspice's d_cosim under Icarus, draws the detector core and the boost stage (`make layout`, `make layout-wlboost`), writes the boost stage's netlist with its extraction's wire loads (`make wlboost-loaded`), and runs benches/system.spice at tt into build/run/system, about 10 minutes on one core. It prints a line before each step, then the trips it measured, the boost decisions it judged and the bits it read back, and it fails if a row is missed or no figure came out. A wordline pulse counts as boosted when WL reaches 1.20 × VDD, the ratio that the 1.30 V floor at 1.08 V asks for. `scripts/test.sh` is the test command: it builds the netlists, the sequencer, the device tables and the drawn core with its rule check, then runs `make test` (the project's own tests) and `signoff run` on every configuration in signoff/ side by side, each into its own log under build/test-logs that it prints when all are done. The configurations are signoff/maytrip.toml (kind models, every locked row), signoff/detector_core.toml (kind analog, DRC, LVS and extraction of the drawn core and of each of its cells, with one row on the core alone) and signoff/wlboost.toml (kind analog, the same for the drawn boost stage, with one row on the stage alone). CI (`bash .ci/run`) runs both commands at once, scripts/run.sh in a fresh clone of the checkout and scripts/test.sh in the checkout itself, prints run.sh's log, and ends with its wall time and its CPU minutes against 30 minutes on 8 cores and 180 CPU minutes. The CI run of commit dedeaaa, which carries 0b58c49's circuits and benches with the documents that name its figures, took 1413 s and 151.8 CPU minutes, within 1800 s and 180 CPU minutes: scripts/run.sh 755 s beside the rest (exit 0, system.errors 0), make test 174 passed, signoff/maytrip.toml's spec check 1067 s and its four planted faults 253 s; signoff/detector_core.toml and signoff/wlboost.toml end SIGNOFF PASS and signoff/maytrip.toml SIGNOFF OPEN, with the boost stage's three 1.31 V rows open and listed in signoff/pending, which CI prints, and every row of its values.csv with the same count of values, lowest and highest as in the CI run of 0b58c49. That run took 1802 s and 158.9 CPU minutes with other simulations of this project sharing the machine. The CI run of commit d430593, with the trip bench's steps from the ends of the rail range, took 2689 s and 296.5 CPU minutes on a slower machine, over both limits (make test 174 passed; detector_core and wlboost SIGNOFF PASS; maytrip SIGNOFF OPEN with the three listed 1.31 V rows; 4 of 4 faults caught). On that machine 6c605a3's trip bench takes 34 s of CPU a run at tt, against 16.9 s recorded for one run at ss_cold_rhigh, 125 °C on the machine of the runs above, and the whole-circuit bench at tt took the same CPU time for 6c605a3 and this version. The flag run of that version held the time step to 0.2 ns and took 55 s a run; it now may take 0.5 ns steps and takes 35 s, with the same trips and flags at the 30 points and 60 samples.

`signoff` is a tool that this project needs: it judges the built circuit against the specification's locked rows at every corner. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

Other make targets: `make layout-rules` runs the rule script below on every drawn cell and the core (part of `make test`), `make sigma-budget` writes the trip mismatch budget from a static sensitivity run, `make devices` prints the kit's threshold and β shifts and `make mismatch` checks the kit's mismatch formula against 30 seeds (doc/design-notes.md), `make netlists` rewrites the committed netlists from the schematics, `make rtl` builds the sequencer's simulation image, `make seqbench` runs the sequencer's self-checking bench around the detector model and its reset test in Icarus and prints their failures, `make model-records` writes the model's trip over rail and temperature at each corner and its trip histogram over the 30 mismatch samples at tt, or one of them with `MODEL_RECORDS=rail` or `MODEL_RECORDS=mismatch` (doc/datasheet.md, Model), `make layout` draws the detector core's cells from the kit's PCells and the core, placed, wired and pinned, into build/gds/ (layout/detector_core.py, run with $PYTHON_EXE), `make layout-png` renders the drawn core to doc/detector_core.png, `make layout-wlboost` and `make layout-wlboost-png` draw the boost stage (layout/wlboost.py) and render it to doc/wlboost.png, `make seqflow` places, routes and times the sequencer (flow/seq_flow.sh, about 2 minutes on two threads, work under build/seqflow), `make seqflow-png` renders its layout to doc/maytrip_seq.png, and `make datasheet-runs` and `make datasheet-plots` make the datasheet's boost and current sweeps and its plots (doc/datasheet.md).

Outside CI, `make crossings` runs the trip, boost, latch and range switch benches once at each crossing of benches/crossings.toml (ss at 125 °C, ff at −40 °C, ff at 125 °C and 1.00 V, sf and fs at −40 and 125 °C) and writes build/crossings/results.md; `make rppd-width` runs the trip bench with every rppd segment 3 % narrower and wider and writes build/rppd-width/results.md. `make crossings CROSSINGS=sf_cold` or `make rppd-width RPPD_CORNERS=tt` runs a subset.

`$PYTHON_EXE scripts/layout_rules.py GDS [TOP]` measures rule LU.b and the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on a drawn GDS, in every top cell or in TOP, prints each finding with its place in µm, and exits non-zero on any finding or on a GDS it cannot read.
