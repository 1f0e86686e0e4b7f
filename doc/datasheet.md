# Maytrip datasheet

Clocked, reference-free supply-region detector with a bootstrapped SRAM wordline boost, on IHP SG13G2.

## What it does

Maytrip watches the core rail (VDD) of an SRAM macro. Once every strobe (10 MHz) it decides whether the rail is below a trip point of 1.10 V or 1.20 V, chosen by RANGE_SEL. After two agreeing "low rail" decisions it raises SAG and boosts the wordline of the SRAM row: each WL_IN pulse then drives WL above the rail through a cap_cmim bootstrap. It stops boosting at the first decision that the rail is back. It has no reference and no trim: the trip comes from an rppd resistor over a diode-connected sg13_lv NMOS, judged by a clocked CMOS inverter whose own switching point rises with the rail faster than the diode node does (the reference-free adaptive voltage detection of the two papers behind the technique).

Blocks: detect stage, range switch, compare inverter with gain stage, strobed latch (the drawn detector core); wordline boost stage (drawn, layout/wlboost.py, and signed off alone in signoff/wlboost.toml; the rows below simulate its schematic with its extraction's wire loads); sequencer in SystemVerilog (rtl/maytrip_seq.sv) with the kit's clock-gate cell.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | Monitored rail, 1.00 to 1.32 V; also supplies the analog blocks and the sequencer |
| VSS | supply | Ground |
| STROBE | input | 10 MHz clock, 50 % duty; each period is one decision |
| RST_N | input | Asynchronous reset, active low; released on a STROBE rise |
| RANGE_SEL | input | 0: 1.10 V trip, 1: 1.20 V trip; registered at each STROBE rise |
| WL_IN | input | Wordline pulse from the SRAM's row decoder |
| WL | output | Wordline to the row: WL_IN at VDD, or boosted while SAG is high |
| SAG | output | High while the debounced decision is that the rail has sagged (the sequencer's BOOST_EN) |

## Operating conditions

| Condition | Value |
|---|---|
| Rail VDD | 1.00 to 1.32 V |
| Temperature | −40 to 125 °C |
| STROBE | 100 ns period, 50 % duty |
| STROBE while WL_IN runs | required: STROBE must run while WL_IN runs. If STROBE stops, SAG holds its last value and the boost keeps following it |
| Largest rail slew with the boost on | see below; at most 137 mV/µs at the 1.20 V setting and 490 mV/µs at the 1.10 V setting for the drawn core as signed off (estimate) |
| Rail with SAG high | at most 1.3038 V: above it a boosted WL can pass 1.6 V (see below) |
| Wordline load | the bench's 16 six-transistor cells with 8 fF of wire; a heavier row lowers the boosted level |
| WL_IN pulse | 10 ns or longer: the boosted level is met on the boost bench's 10 ns pulses, and a shorter pulse can end before the boost completes and is then boosted only partly |

**Rail slew with the boost on.** A boost that outlives the sag while the rail recovers takes WL to the boost ratio times the rising rail. The highest ratio measured at the locked corners is 1.2272 (boost bench, wl_peak at VDD 1.27 V, 1.5586 V at ss_cold_rlow; 1.2251 at 1.31 V; schematic with the extraction's wire loads, CI run named in the README), so WL stays below the kit's 1.6 V sg13_lv limit only while VDD is below 1.3038 V during a boosted pulse; the boosted node peaks a few millivolts below WL. From the rail crossing the trip upward to the last boosted pulse there are at most three strobes, 300 ns: the evaluation that sees the rail back ends up to 150 ns after the crossing, SAG falls at the next STROBE rise, and the boost stage takes SAG at the next WL_IN fall. The largest slew is therefore (1.3038 V − highest trip)/300 ns: with the highest extracted 1.20 V trip of the trip run named in the README (1.2659 V, ss_cold_rlow, 125 °C) that is 37.9 mV in 300 ns, about 126 mV/µs; at the 1.10 V setting (highest trip 1.1521 V), about 506 mV/µs. These are estimates from bench figures, not a simulation of each slew, and a bound rather than a prediction. With the rail held just below a corner's own 1.20 V trip, so that every pulse is boosted, WL stays below 1.6 V at every locked corner (trips at most 1.2659 V) and crossing (at most 1.2789 V, fs at 125 °C with typical passives); the boost is not safe with SAG high and the rail above 1.3038 V, and at 1.31 V WL peaks at 1.6026 to 1.6049 V (signoff/pending).

## Timing

| Time in a strobe period | Event |
|---|---|
| 0 ns, STROBE rises | FLAG of the last evaluation is sampled, RANGE_SEL is registered, EVAL rises |
| 0 to 50 ns | compare and gain inverters decide |
| 50 ns, STROBE falls | EVAL falls, the latch fires; FLAG settles within 10 ns and holds |

RST_N is synchronised by two flops: after RST_N rises, reset ends at the second STROBE rise, EN rises at the next one, and the first evaluation follows one strobe later. The first evaluation after EN rises can read a sagged rail as clear while the detect node settles, so after a reset SAG can rise one strobe later. EVAL comes from the kit's clock-gate cell, which has no reset: if STROBE is high at power-up, EVAL is undefined until STROBE first falls, and that evaluation's flag is discarded. Samples taken before the first evaluation has ended, and the sample at a range change, are discarded. After a range change, the first counted sample comes from an evaluation during which RSEL switched and can still read the old range, so SAG can rise or fall one strobe later. SAG rises after two consecutive valid high samples (at most three strobes after the rail falls through the trip) and falls at the first valid low sample (at most two strobes after it recovers). A range change keeps SAG. A change of SAG takes effect at the next wordline pulse, never inside one.

The evaluation that starts at a STROBE rise decides on the rail as it is then. A step of the rail to 30 mV past the trip, from 30 mV past it on the other side or from as far as 1.32 V down or 1.00 V up, is latched at the end of that evaluation even when its edge ends just before the rise: the trip bench runs 10 ns edges ending 10 ns and 1 ns edges ending 2 ns before it at every corner, and runs outside CI added steps from 1.32 and 1.00 V on edges of 1 to 50 ns ending 0.5 to 45 ns before it at eight points (extracted core, design notes, "Rail step just before an evaluation").

## Results

From the single-bench runs named in the README (`signoff sim signoff/maytrip.toml`, the rows and benches of `signoff run`), at the five locked corners (tt; ss at 1.00 V and −40 °C and ff at 1.32 V and 125 °C, each with rppd at both ends), the trip and flag rows each at −40, 27 and 125 °C. "Extracted" means the capacitance-only extraction of the whole drawn detector core, the wiring between its cells included, with the boost stage from its schematic; "schematic" means the schematic netlists. Margins are to the nearer limit; a negative margin is a miss.

| Figure | Limit | Worst | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| Trip, 1.10 V setting | 1.03 to 1.17 V | 1.0561 V and 1.1521 V | ff_hot_rhigh 125 °C; ss_cold_rlow −40 °C | 17.9 mV | extracted | met |
| Trip, 1.20 V setting | 1.13 to 1.27 V | 1.1470 V and 1.2659 V | ff_hot_rhigh 125 °C; ss_cold_rlow 125 °C | 4.1 mV | extracted | met |
| Trip within ±40 mV of nominal (stretch) | 1.06 to 1.14 V, 1.16 to 1.24 V | as above | | −25.9 mV | extracted | missed at 5 and 7 of 15 points |
| Trip mismatch sigma, 1.10 V setting | ≤ 12 mV | 4.45 mV | tt, 30 samples | 7.55 mV | extracted | met |
| Trip mismatch sigma, 1.20 V setting | ≤ 12 mV | 5.21 mV | tt, 30 samples | 6.79 mV | extracted | met |
| Wrong first latched flags after steps to 30 mV past the trip, from 30 mV past it on the other side, from 1.32 V down and from 1.00 V up, with 10 ns edges ending 10 ns and 1 ns edges ending 2 ns before an EVAL rise | 0 | 0 | all 15 points, both settings; 60 mismatch samples | | extracted | met |
| Boosted WL at VDD 1.08 V, 16-cell row | 1.30 to 1.45 V | 1.3079 V (1.3193 V highest) | ss_cold_rlow and ss_cold_rhigh | 7.9 mV | boost stage schematic with its extraction's wire loads | met |
| WL peak with the boost at 1.27 and 1.31 V | reported; below 1.6 V (own row) | 1.6049 V at 1.31 V (1.5586 V at 1.27 V) | ss_cold_rlow | −4.9 mV | as above | missed at 1.31 V, listed in signoff/pending |
| Boosted node peak at 1.08, 1.27 and 1.31 V | < 1.6 V (own row) | 1.6031 V | ff_hot_rlow, 1.31 V | −3.1 mV | as above | missed at 1.31 V, listed in signoff/pending |
| p+ forward bias over its well | < 0.3 V (own row) | 0.1419 V | tt, 1.27 V | 158.1 mV | as above | met |
| Stage's transistor pairs over the kit's limits, accepted waveform | 0 (own row) | 0 at 1.08 and 1.27 V; 4 or 5 at 1.31 V (by 2 to 35 mV) | every corner | | as above | missed at 1.31 V, listed in signoff/pending |
| Partial and stale boosted pulses | 0 (own rows) | 0 | every corner, 1.08, 1.27 and 1.31 V | | as above | met |
| Analog supply current, 1.20 V, WL_IN idle (locked row, both settings) | ≤ 10 µA | 5.761 µA (1.10 V setting), 7.322 µA (1.20 V setting) | tt | 2.68 µA | extracted core | met |
| Supply current, 1.20 V, WL_IN pulsing every strobe, BOOST_EN low (own rows) | ≤ 10 µA | 8.049 µA (1.10 V setting), 9.611 µA (1.20 V setting) | tt | 0.39 µA | extracted core | met |
| Whole circuit, wrong strobes and bits | 0 | 0 | every corner | | extracted core | met |
| Model trip against transistors, −40, 27 and 125 °C | ≤ 10 mV | −6.06 mV | ss_cold_rlow, 125 °C, 1.20 V setting | 3.94 mV | model and extracted | met |
| Model trip against transistors at 0 and 85 °C (own row) | ≤ 10 mV | +4.10 mV | ff_hot_rhigh, 85 °C, 1.20 V setting | 5.90 mV | model and extracted | met |
| Sequencer bench and reset test | 0 failures | 0 | Icarus, around the tt model | | RTL and model | met |
| Sequencer setup and hold slack, 5 % derate | ≥ 0 ns | 1.529 ns setup, 0.119 ns hold | slow (setup), fast (hold) | 1.529 ns, 0.119 ns | routed and extracted sequencer | met |
| Sequencer routing violations | 0 | 0 | | | routed sequencer | met |

The worst of the four supply currents is 9.611 µA, at the 1.20 V setting with WL_IN pulsing every strobe (VDD 1.20 V, tt, extracted core, current run named in the README); the setting's compare output rests near mid-rail there, since the rail lies a few millivolts below that setting's trip (Curves).

signoff's spec table (spec/table.md) and values.csv label a row "schematic" when any cell that its bench simulates has no layout; that is the tool's definition, and its spec check prints a note naming those cells. The detector core is simulated from its whole extraction in every row, so the label comes from the other cells: the kit's sg13g2_buf_1 and sg13g2_buf_2 that drive EN, RSEL and EVAL and load FLAG in the trip, flag and mismatch rows; the boost stage (wlboost) with the kit's sg13g2_buf_1, sg13g2_dlygate4sd3_1 and sg13g2_or2_1 around it in the boost rows; the boost stage with sg13g2_buf_1 and sg13g2_buf_2 in the current rows; the boost stage with sg13g2_inv_1, sg13g2_buf_1, sg13g2_buf_2 and sg13g2_buf_4 in the system rows; and the boost stage, a cell of the model bench, in the model rows. The sequencer's rows read "configured", since their benches simulate no netlist. Each run's cells.spice names the netlist of every cell. The plot script checks, for every run that it reads, that the detector core was its extraction.

Unsimulated margins and figures outside the locked corners:
- rppd segment width ±3 %: the trip moves by −4.1 to −17.2 mV (narrower) and +4.7 to +17.3 mV (wider) (`make rppd-width`, schematic netlists, five corners, three temperatures).
- Skewed process corners and crossings (`make crossings` on commit d60b97b, extracted core, schematic boost stage, 1045 s; sf and fs with typical rppd and cap_cmim): the trip misses its window at sf at 125 °C (1.0202 and 1.1203 V), at fs at −40 °C at the 1.10 V setting (1.1731 V; 1.2593 V at the 1.20 V setting) and at fs at 125 °C at the 1.20 V setting (1.2789 V); at ss with rppd wcs at 125 °C, ff at −40 °C, ff at 125 °C and 1.00 V and sf at −40 °C it is inside both windows. The boost, latch and range switch meet their rows at every crossing; the boost's peak at 1.27 V is 1.5725 V at most (sf, −40 °C).
- With the boost firing at VDD 1.32 V, the top of the rail range, WL reaches 1.6147 to 1.6171 V and the stage's sg13_hv drain junctions 1.641 to 1.647 V (boost bench, schematic with the extraction's wire loads), over the 1.6 V limits: see the rail-slew condition. No constant boost ratio meets both the 1.30 V floor at 1.08 V and 1.6 V at 1.32 V across the corners (design notes, failure 15), nor at 1.31 V with the whole-circuit bench's 1.20 floor at ss near 1.00 V (design notes, "Boost ratio held under 1.6 V").
- At VDD 1.31 V four or five transistor pairs of the stage exceed the kit's limits on the accepted waveform: the drain junctions of XM2, XM3, XM13 and XM6 at the end of a boosted pulse, and at ss_cold internal devices of the kit latch XU8 (design notes, failure 76; signoff/pending).
- Noise of the clocked compare: not given. ngspice has no periodic noise analysis, and no .noise estimate has been run.

## Curves

Trip against temperature at each corner and setting (extracted core, trip run named in the README):

![Trip against temperature](trip_temperature.png)

Trip mismatch histogram, 30 fixed-seed samples at tt (extracted core, mismatch run named in the README):

![Trip histogram](trip_histogram.png)

Boosted wordline against the rail (boost bench, drawn stage's extraction at Cx 14.2 × 16.3 µm, the second attempt, commit c0fcd6e, 3 to 4 mV higher at 1.08 V than the present Cx; `signoff sim signoff/maytrip.toml boost --corner C --samples 0 --at vdd=1.00,1.08,1.16,1.24,1.32` at tt, ss_cold_rlow and ff_hot_rhigh):

![Boosted wordline against the rail](boost_rail.png)

The boosted level (mean of WL over the last 2 ns of a 10 ns pulse) rises from 1.198 to 1.218 V at VDD 1.00 V to 1.600 to 1.608 V at 1.32 V across the three corners, a ratio of 1.198 to 1.218; it crosses 1.6 V near VDD 1.315 to 1.32 V. In the same runs at VDD 1.32 V the boosted node peaked at 1.603 to 1.610 V and WL at 1.609 to 1.611 V, the 1.32 V stress listed in signoff/pending.

Supply current against the rail at both settings (current bench, extracted core, boost stage's schematic with its extraction's wire loads, commit 65d955d; `signoff sim signoff/maytrip.toml current --corner tt --samples 0 --at vdd=1.00,1.10,1.20,1.32`, the current command of `make datasheet-runs`):

![Supply current](supply_current.png)

At the 1.10 V setting the current is 3.87, 5.57, 5.76 and 7.01 µA with WL_IN idle at VDD 1.00, 1.10, 1.20 and 1.32 V, and 5.70, 7.63, 8.05 and 9.58 µA with WL_IN pulsing every strobe and BOOST_EN low; at the 1.20 V setting, 3.78, 4.77, 7.32 and 7.17 µA idle and 5.60, 6.83, 9.61 and 9.73 µA pulsing. Near a setting's own trip the compare inverter's output rests near mid-rail, which raises the current, and the gain inverter's current while it is equalised grows with the rail. The highest of the four points is 9.73 µA, at the 1.20 V setting with WL_IN pulsing at VDD 1.32 V. The 1.20 V setting's own trip at tt lies 3 mV above 1.20 V, and near it the extracted current with WL_IN pulsing exceeds 10 µA: 10.07 µA at VDD 1.206 V as the current rows run it, with the boost stage's schematic and wire loads, and 10.58 µA there with the boost stage's extraction, which gives 10.15 µA at 1.200 V itself (the current bench at tt on commit 65d955d at 1.200, 1.203, 1.206 and 1.209 V, as configured and through a copy of signoff/maytrip.toml that takes the boost stage's layout, outside CI; signoff/pending, boost_rows_on_extraction).

`make datasheet-plots` draws the four plots with scripts/datasheet_plots.py from those runs (it installs matplotlib in a virtual environment under build/); the trip, mismatch and current plots above were drawn by its functions from the runs named (trip, mismatch and current runs on commit 65d955d), and the boost plot from the runs of commit c0fcd6e.

## Model

The real-number SystemVerilog model of the detector and the boost stage is for the chip's own simulations. It consists of four files under model/:

| File | Contents |
|---|---|
| maytrip_detector_params.sv | generated package: each line's coefficients at every corner, the diode's slope factor and the boost ratio (scripts/model_params.py, `make model-package`) |
| maytrip_detector_equations.sv | package of the equations that put the coefficients together |
| maytrip_detector.sv | `maytrip_detector #(CORNER) (input real vdd, temp, input logic en, eval, rsel, output logic flag)` |
| maytrip_wlboost.sv | `maytrip_wlboost #(CORNER) (input real vdd, input logic wl_in, boost_en, output real wl)` |

The detect node and the compare inverter's switching point are lines in VDD, fitted per setting within 30 mV of its trip at −40, 27 and 125 °C, with each coefficient quadratic in the die temperature about 27 °C. The diode's node adds its weak-inversion drain term, −n·UT·ln(1 − exp(−Vdet/UT)), which bends it by up to about 3 mV at the fast corners and 125 °C; n is the diode's slope factor from its own 27 °C sweep. The compare input is VCMP = Vdet + k(VDD − Vdet) with the tap fraction k, and FLAG latches high at EVAL's fall when VCMP lies above the switching point plus the dynamic and latch offsets. The offsets come from clocked runs of the whole core at 27 °C with its rail held at the setting's nominal trip (1.10 or 1.20 V) and VCMP moved off its own level by a small current through 100 kΩ, not from the rail where the trip rows judge; the model holds them over temperature. The wordline model gives WL = ratio·VDD on a boosted pulse, VDD on a plain one and 0 between pulses, with BOOST_EN passed while WL_IN is low and held through a pulse; the ratio stands for the architecture's (2Cb + Cp)/(Cb + Cp + Cw), measured at the corner's own temperature, with no temperature term.

### Using the model

Compile the four files ahead of your own sources and instantiate the two modules with the corner that your simulation stands for. CORNER takes one of the package's names TT, SS_COLD_RLOW, SS_COLD_RHIGH, FF_HOT_RLOW and FF_HOT_RHIGH, and a corner that the package does not hold stops the simulation at time 0. Drive `temp` with the die temperature in °C, for example from the chip's thermal model; the detector reads `vdd` and `temp` at each EVAL fall. The fit covers −40 to 125 °C; outside it the quadratics extrapolate.

```systemverilog
import maytrip_detector_params::*;

real  core_rail, die_temp;           // from the chip's supply and thermal models
logic en, eval, rsel, flag, wl_in, boost_en;
real  wl;

maytrip_detector #(.CORNER(SS_COLD_RHIGH)) detector (
  .vdd(core_rail), .temp(die_temp), .en(en), .eval(eval), .rsel(rsel), .flag(flag));

maytrip_wlboost #(.CORNER(SS_COLD_RHIGH)) boost (
  .vdd(core_rail), .wl_in(wl_in), .boost_en(boost_en), .wl(wl));
```

```
iverilog -g2012 model/maytrip_detector_params.sv model/maytrip_detector_equations.sv \
  model/maytrip_detector.sv model/maytrip_wlboost.sv your_bench.sv ...
```

The sequencer is not part of the model: EN, EVAL, RSEL and BOOST_EN come from rtl/maytrip_seq.sv, as in benches/seq_bench.sv. `maytrip_detector_equations::solved_trip(CORNER, rsel, temp)` gives the model's trip without a simulation. `make model-package` runs the model bench at the five corners side by side, three decks each (3 minutes 39 s and 15.6 CPU minutes on this version, with other simulations sharing the machine), and writes the package anew.

The model bench's figures in the `make model-package` run named in the README (model less transistors; the whole detector core extracted, boost stage schematic with its extraction's wire loads): at the trip rows' 15 points of each setting, −2.91 to +3.95 mV at the 1.10 V setting and −6.06 to +2.86 mV at the 1.20 V setting (rows model_1v10 and model_1v20, at most 10 mV), the largest at ss_cold_rlow, 125 °C, 1.20 V setting; at 0 and 85 °C, where the fit has no point, −2.75 to +4.10 mV (own row model_heldout, at most 10 mV), the largest at ff_hot_rhigh, 85 °C, 1.20 V setting. The model bench keeps each of its ngspice runs under build/model-cache, keyed by a hash of the deck and of every file that it reads, and reuses a run whose inputs are all equal. Its block benches instantiate the whole core, as the trip bench does. The compare's switching point is swept with EN low and VCMP driven through one rppd segment, and the offset runs move VCMP by a current, so both take the core's own netlist with VCMP brought out as a port (the subcircuit detector_vcmp, which the bench writes from the corner's netlist).

The boost ratio's block bench, benches/model_boost.spice, drives the boost stage (its schematic with its extraction's wire loads, as the rows simulate it) and the 16-cell row through kit buffers from a 1.08 V rail with a 2 Ω source, gives one boosted 10 ns read pulse, and takes WL's mean over the pulse's last 2 ns, as the boost bench does; it adds 4 to 8 s of CPU to a model bench run. The ratio is 1.2192 at tt, 1.2107 at ss_cold_rlow and ss_cold_rhigh and 1.2214 at ff_hot_rlow and ff_hot_rhigh (`make model-package` on this version), where the boost bench of the CI run gives 1.3169, 1.3079 and 1.3193 V at VDD 1.08 V, ratios of 1.2193, 1.2110 and 1.2215.

`make model-records` writes two records under build/model-records/, each characterised by the model bench's block benches. The rail record (table.md) runs the model over the whole rail at −40, 0, 27, 85 and 125 °C at each corner: 25 of 25 points with one flag change each, model trips at the trip rows' temperatures 1.0255 to 1.1865 V and 1.1185 to 1.2845 V, against that version's extracted trip bench, 1.0245 to 1.1859 V and 1.1180 to 1.2834 V (CI run of 0530c20). The mismatch record (`make model-records MODEL_RECORDS=mismatch`, mismatch.md) characterises each of the 30 mismatch samples at tt and 27 °C with signoff's fixed seeds and solves each sample's trips with the model's search in Icarus: 30 of 30 samples solved, mean 1.1042 V and 1.2055 V, sigma 6.08 mV and 7.76 mV at the 1.10 and 1.20 V settings, against 4.91 mV and 6.38 mV from the transistor mismatch rows of the CI run of 0530c20 (the record reads them from a run's values.csv, `TRANSISTOR_VALUES`). Its samples' boost ratio is 1.2307 with a sigma of 0.0005. Each of a sample's block benches is its own deck and draws its own devices; the offsets are taken against the other decks' lines, so the model's trip is that of the offset run's devices wherever the decks' line slopes agree, and its sigma is that of other draws than the transistor rows'. Both records are from commit 0530c20, before the core was redrawn as one common-centroid group and resized in the fourth attempt at the trip window, and were not rerun on the present core (model, extracted detector cells of that version).

## Open items

The trip windows are met at every locked corner since the fourth attempt (doc/trip-attempts/); the skewed crossings sf at 125 °C and fs at −40 and 125 °C, with typical passives, still miss them (above). The boost stage is not yet safe with a rail held just below a corner's own 1.20 V trip (design review U2). Every open item is listed in signoff/pending, which CI prints.
