# Maytrip datasheet

Clocked, reference-free supply-region detector with a bootstrapped SRAM wordline boost, on IHP SG13G2.

## What it does

Maytrip watches the core rail (VDD) of an SRAM macro. Once every strobe (10 MHz) it decides whether the rail is below a trip point of 1.10 V or 1.20 V, chosen by RANGE_SEL. After two agreeing "low rail" decisions it raises SAG and boosts the wordline of the SRAM row: each WL_IN pulse then drives WL above the rail through a cap_cmim bootstrap. It stops boosting at the first decision that the rail is back. It has no reference and no trim: the trip comes from an rppd resistor over a diode-connected sg13_lv NMOS, judged by a clocked CMOS inverter whose own switching point rises with the rail faster than the diode node does (the reference-free adaptive voltage detection of the two papers behind the technique).

Blocks: detect stage, range switch, compare inverter with gain stage, strobed latch (the drawn detector core); wordline boost stage (schematic); sequencer in SystemVerilog (rtl/maytrip_seq.sv) with the kit's clock-gate cell.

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
| Largest rail slew with the boost on | see below; at most 38 mV/µs at the 1.20 V setting for the drawn core as signed off, 79 mV/µs once its trip lies within the specified window, and 363 mV/µs at the 1.10 V setting (estimate) |
| Wordline load | the bench's 16 six-transistor cells with 8 fF of wire; a heavier row lowers the boosted level |

**Rail slew with the boost on.** A boost that outlives the sag while the rail recovers takes WL to the boost ratio times the rising rail. The highest ratio measured is 1.2368 (boost bench, wl_peak at VDD 1.27 V, 1.5707 V at the ff process and −40 °C, a crossing outside the locked corners; 1.5700 V at ss_cold_rlow among them; schematic boost stage), so WL stays below the kit's 1.6 V sg13_lv limit only while VDD is below 1.2937 V during a boosted pulse. The same bound holds the boosted node under its sg13_hv devices' 1.6 V junction limit, since it peaks a few millivolts below WL. From the rail crossing the trip upward to the last boosted pulse there are at most three strobes, 300 ns: the evaluation that sees the rail back ends up to 150 ns after the crossing, SAG falls at the next STROBE rise, and the boost stage takes SAG at the next WL_IN fall. The largest slew is therefore (1.2937 V − highest trip)/300 ns: with the highest extracted 1.20 V trip of the sign-off run (1.2824 V, ff_hot_rlow, 125 °C) that is 11.3 mV in 300 ns, about 38 mV/µs; with a trip at the window's top (1.27 V), 79 mV/µs; at the 1.10 V setting (highest trip 1.1848 V), about 363 mV/µs. These are estimates from bench figures, not a simulation of each slew. The system bench's profile, which ramps the rail by about 25 mV a strobe (250 mV/µs), reached WL = 1.625 V at ff_hot_rlow (system.wl_max_v, extracted core, schematic boost stage), over the limit, as the estimate predicts.

## Timing

| Time in a strobe period | Event |
|---|---|
| 0 ns, STROBE rises | FLAG of the last evaluation is sampled, RANGE_SEL is registered, EVAL rises |
| 0 to 50 ns | compare and gain inverters decide |
| 50 ns, STROBE falls | EVAL falls, the latch fires; FLAG settles within 10 ns and holds |

RST_N is synchronised by two flops: after RST_N rises, reset ends at the second STROBE rise, EN rises at the next one, and the first evaluation follows one strobe later. EVAL comes from the kit's clock-gate cell, which has no reset: if STROBE is high at power-up, EVAL is undefined until STROBE first falls, and that evaluation's flag is discarded. Samples taken before the first evaluation has ended, and the sample at a range change, are discarded. SAG rises after two consecutive valid high samples (at most three strobes after the rail falls through the trip) and falls at the first valid low sample (at most two strobes after it recovers). A range change keeps SAG. A change of SAG takes effect at the next wordline pulse, never inside one.

## Results

From `signoff run signoff/maytrip.toml` in the CI run named in the README, at the five locked corners (tt; ss at 1.00 V and −40 °C and ff at 1.32 V and 125 °C, each with rppd at both ends), the trip and flag rows each at −40, 27 and 125 °C. "Extracted" means the drawn detector core's capacitance-only extraction, with the boost stage from its schematic; "schematic" means the schematic netlists. Margins are to the nearer limit; a negative margin is a miss.

| Figure | Limit | Worst | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| Trip, 1.10 V setting | 1.03 to 1.17 V | 1.0215 V and 1.1848 V | ss_cold_rhigh 125 °C; ss_cold_rlow −40 °C | −14.8 mV | extracted | missed at 2 of 15 points |
| Trip, 1.20 V setting | 1.13 to 1.27 V | 1.1160 V and 1.2824 V | ss_cold_rhigh 125 °C; ff_hot_rlow 125 °C | −14.0 mV | extracted | missed at 3 of 15 points |
| Trip within ±40 mV of nominal (stretch) | 1.06 to 1.14 V, 1.16 to 1.24 V | as above | | −44.8 mV | extracted | missed |
| Trip mismatch sigma, 1.10 V setting | ≤ 12 mV | 4.98 mV | tt, 30 samples | 7.02 mV | extracted | met |
| Trip mismatch sigma, 1.20 V setting | ≤ 12 mV | 6.36 mV | tt, 30 samples | 5.64 mV | extracted | met |
| Wrong first latched flags, 30 mV steps | 0 | 0 | all 15 points, both settings | | extracted | met |
| Boosted WL at VDD 1.08 V, 16-cell row | 1.30 to 1.45 V | 1.3205 V (1.3317 V highest) | ss_cold_rlow and ss_cold_rhigh | 20.5 mV | schematic boost stage | met |
| WL peak with the boost at 1.27 V | reported; below 1.6 V (own row) | 1.5700 V | ss_cold_rlow | 30.0 mV | schematic boost stage | met |
| Boosted node peak | < 1.6 V (own row) | 1.5695 V | ff_hot_rlow | 30.5 mV | schematic boost stage | met |
| p+ forward bias over its well | < 0.3 V (own row) | 0.1399 V | tt, 1.27 V | 160.1 mV | schematic boost stage | met |
| Partial and stale boosted pulses | 0 (own rows) | 0 | every corner | | schematic boost stage | met |
| Analog supply current, 1.20 V, WL_IN idle | ≤ 10 µA | 5.209 µA | tt | 4.79 µA | extracted core | met |
| Analog supply current, WL_IN every strobe | aim 10 µA | 7.43 µA | tt | | extracted core | within aim |
| Whole circuit, wrong strobes and bits | 0 | 0 | every corner | | extracted core | met |
| Model trip against transistors | ≤ 10 mV | −1.06 mV | ff_hot_rlow, 1.10 V setting | 8.94 mV | model and extracted | met |
| Sequencer bench and reset test | 0 failures | 0 | Icarus, around the tt model | | RTL and model | met |
| Sequencer setup and hold slack, 5 % derate | ≥ 0 ns | 1.529 ns setup, 0.119 ns hold | slow (setup), fast (hold) | 1.529 ns, 0.119 ns | routed and extracted sequencer | met |
| Sequencer routing violations | 0 | 0 | | | routed sequencer | met |

The signoff tool's own table labels every row "on the schematic"; the cells it simulated for the trip, flag, mismatch, current and system rows read "extracted by Magic" for detect, rangesw, compare and latch (each run's cells.spice), and the plot script checks that for every run it reads.

Unsimulated margins and figures outside the locked corners:
- rppd segment width ±3 %: the trip moves by −4.1 to −17.2 mV (narrower) and +4.7 to +17.3 mV (wider) (`make rppd-width`, schematic netlists, five corners, three temperatures).
- Skewed process corners and crossings (`make crossings` on this version, extracted core, schematic boost stage): the trip misses its window at ss with rppd wcs at 125 °C (1.0215 and 1.1160 V), at sf at 125 °C (0.9654 and 1.0612 V), at fs at −40 °C (1.1972 and 1.3091 V), and at the 1.20 V setting at ff at −40 °C (1.2736 V), ff at 125 °C and 1.00 V (1.2824 V) and fs at 125 °C (1.2890 V). The boost, latch and range switch meet their rows at every crossing; the boost's peak at 1.27 V is 1.5707 V at most (ff, −40 °C).
- With the boost firing at VDD 1.32 V, WL reaches 1.628 to 1.632 V and the boosted node 1.624 to 1.631 V (boost bench, schematic), over the 1.6 V limits: see the rail-slew condition. No linear boost ratio meets both the 1.30 V floor at 1.08 V and 1.6 V at 1.32 V across the corners (design notes, failure 15).
- Noise of the clocked compare: not given. ngspice has no periodic noise analysis, and no .noise estimate has been run.

## Curves

Trip against temperature at each corner and setting (extracted core, sign-off run):

![Trip against temperature](trip_temperature.png)

Trip mismatch histogram, 30 fixed-seed samples at tt (extracted core, sign-off run):

![Trip histogram](trip_histogram.png)

Boosted wordline against the rail (boost bench, schematic boost stage; `signoff sim signoff/maytrip.toml boost --corner C --samples 0 --at vdd=1.00,1.08,1.16,1.24,1.32` at tt, ss_cold_rlow and ff_hot_rhigh):

![Boosted wordline against the rail](boost_rail.png)

The boosted level (mean of WL over the last 2 ns of a 10 ns pulse) rises from 1.214 to 1.233 V at VDD 1.00 V to 1.619 to 1.627 V at 1.32 V across the three corners, a ratio of 1.214 to 1.233; it crosses 1.6 V near VDD 1.30 V. In the same runs at VDD 1.32 V the boosted node peaked at 1.624 to 1.631 V, over the sg13_hv devices' 1.6 V junction limit, and WL at 1.628 to 1.631 V, the 1.32 V stress listed in signoff/pending.

Supply current against the rail (current bench, extracted core; `signoff sim signoff/maytrip.toml current --corner tt --samples 0 --at vdd=1.00,1.10,1.20,1.32`):

![Supply current](supply_current.png)

With WL_IN idle the current is 3.79, 6.41, 5.21 and 6.06 µA at VDD 1.00, 1.10, 1.20 and 1.32 V; with WL_IN pulsing every strobe and BOOST_EN low, 5.55, 8.40, 7.43 and 8.55 µA. At 1.10 V the rail sits at the 1.10 V setting's trip, where the compare inverter's output rests near mid-rail.

`make datasheet-plots` draws the four plots with scripts/datasheet_plots.py from those runs (it installs matplotlib in a virtual environment under build/).

## Model

model/maytrip_detector.sv is a real-number SystemVerilog model of the detector for the chip's own simulations: `maytrip_detector (input real vdd, input logic en, eval, rsel, output logic flag)`. It takes the detect node and the compare inverter's switching point as lines in VDD, fitted per setting within 30 mV of its trip, VCMP = Vdet + k(VDD − Vdet) with the tap fraction k, solves for the trip where the lines meet, adds the dynamic and latch offsets, and latches FLAG at EVAL's fall. model/maytrip_wlboost.sv models the boost stage: `maytrip_wlboost (input real vdd, input logic wl_in, boost_en, output real wl)` gives WL = BOOST_RATIO·VDD on a boosted pulse, VDD on a plain one and 0 between pulses, with BOOST_EN passed while WL_IN is low and held through a pulse; BOOST_RATIO stands for the architecture's (2Cb + Cp)/(Cb + Cp + Cw), measured. Their parameters come as one package, model/maytrip_detector_params.sv, written by scripts/model_params.py from the model bench's block runs at one corner (the committed package is tt's, from `signoff sim signoff/maytrip.toml model --corner tt --samples 0 -j 1 --out build/model_tt`).

The boost ratio's block bench, benches/model_boost.spice, drives the boost stage (schematic) and the 16-cell row through kit buffers from a 1.08 V rail with a 2 Ω source, gives one boosted 10 ns read pulse, and takes WL's mean over the pulse's last 2 ns, as the boost bench does; it adds 4 to 8 s of CPU to a model bench run. The ratio is 1.2307 at tt, 1.2224 at ss_cold_rlow and ss_cold_rhigh and 1.2330 at ff_hot_rlow and ff_hot_rhigh (model bench in the CI run of `signoff run` named in the README, schematic boost stage), where the boost bench gives 1.3294, 1.3205 and 1.3317 V at VDD 1.08 V, ratios of 1.2309, 1.2227 and 1.2331.

The model bench's figures, model less transistors on the extracted cells at each corner's own temperature (model bench in the CI run of `signoff run` named in the README): +0.66 / −0.28 mV (tt), +0.26 / +0.05 mV (ss_cold_rlow), +0.55 / +0.37 mV (ss_cold_rhigh), −1.06 / +0.23 mV (ff_hot_rlow), +0.78 / +1.00 mV (ff_hot_rhigh) at the 1.10 / 1.20 V settings.

`make model-records` writes two records under build/model-records/, each characterised by the model bench's block benches on the extracted detector cells. The rail record (table.md) runs the model over the whole rail and −40, 27 and 125 °C at each corner: 15 of 15 points with one flag change each, model trips 1.0225 to 1.1855 V and 1.1165 to 1.2825 V, against the extracted trip bench's 1.0215 to 1.1848 V and 1.1160 to 1.2824 V. The mismatch record (`make model-records MODEL_RECORDS=mismatch`, mismatch.md) characterises each of the 30 mismatch samples at tt with signoff's fixed seeds and solves each sample's trips with the model's search in Icarus: 29 of 30 samples solved (sample 11's offset deck stops with "Timestep too small", listed in signoff/pending), mean 1.1039 V and 1.2051 V, sigma 6.03 mV and 7.66 mV at the 1.10 and 1.20 V settings, against 4.98 mV and 6.36 mV from the transistor mismatch rows of the CI run named in the README (the record reads them from that run's values.csv). Its samples' boost ratio is 1.2307 with a sigma of 0.0005. Each of a sample's block benches is its own deck and draws its own devices; the offsets are taken against the other decks' lines, so the model's trip is that of the offset run's devices wherever the decks' line slopes agree. Both records are from this version (model, extracted detector cells).

## Open items

The trip windows are missed at the extreme corners after three recorded attempts (design notes, third attempt); every open item is listed in signoff/pending, which CI prints.
