# Maytrip

Maytrip is a clocked supply-region detector with a bootstrapped SRAM wordline boost, for the SRAM macro of a DVFS core on IHP SG13G2. Once every 10 MHz strobe it decides whether the core rail has sagged below a pin-selected trip point of 1.10 V or 1.20 V. After two agreeing decisions it raises SAG, and the wordline boost stage then drives the row's wordline about 0.275·VDD above the rail. It uses no reference and no trim: an rppd resistor over a diode-connected sg13_lv NMOS makes a detect node that moves slowly with the rail, and a clocked compare inverter, whose switching point rises with the rail faster, judges that node. The technique follows Section 2.2.1 (adaptive voltage detector) and Section 2.2.2 (wordline boost circuit) of "A readout circuit with cell output slew rate compensation for 5T single-ended 28 nm CMOS SRAM" (Wang, Su and Wang, Microelectronics Journal), moved to SG13G2 at 1.00 to 1.32 V and turned round so that it boosts when the rail sags.

## Block diagram

```
 VDD --+--[header]--rppd x41--TAP_HI--rppd--VDET--+          detect
       |                          |                |
       |                          +----[rangesw]---+--> VCMP   (RSEL picks VDET or TAP_HI)
       |                                      |
       |                              diode NMOS 10/5
       |
       |   VCMP --> [compare inverter, equalised while EVAL is low] --> [gain inverter]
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
| compare | cells/compare.sch | clocked compare inverter with a gain inverter, equalised between decisions |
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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine of this project's kind, where the kit lives under $PDK_ROOT (default /opt/pdk):

```
bash scripts/run.sh     # the whole circuit through its rail profile at the typical corner
bash scripts/test.sh    # builds everything, runs the project's tests and signs off
```

`scripts/run.sh` netlists the schematics, compiles the sequencer for ngspice's d_cosim under Icarus, and runs benches/system.spice at tt, printing the trips it measured, the boost decisions it judged and the bits it read back. `scripts/test.sh` is the test command that CI runs: `make test` (fresh netlists, the sequencer, the device bench and the project's own tests), then `signoff run` on every configuration in signoff/.

`signoff` is a tool that this project needs: it judges the built circuit against the specification's locked rows at every corner. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

Other make targets: `make devices` prints the kit's threshold and β shifts (doc/design-notes.md), `make netlists` rewrites the committed netlists from the schematics, and `make rtl` builds the sequencer's simulation image.
