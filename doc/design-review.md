# Design review status

This table follows each finding of the design review of the plan, and each case of its second review, to the run that shows it fixed and that run's figure now. Every figure comes from the schematic netlists; nothing is drawn or extracted yet. Runs named `signoff run` are the CI sign-off of signoff/maytrip.toml; runs named `signoff sim` are single-bench runs of the same configuration. The cases themselves, with their severity and fix, are in the design review record.

| Finding | Run that shows it | Figure now | Status |
|---|---|---|---|
| R1 equal diode and compare NMOS | `make devices`; trip rows at ss_cold and ff_hot (`signoff run`) | Device shifts in the design notes; trips 1.063 to 1.147 V (1.10 V setting) and 1.169 to 1.262 V (1.20 V setting) over the three corners and three temperatures | Met on the schematic |
| R2 passives paired with the transistors | trip and boost rows at ss_cold and ff_hot (`signoff run`) | the locked corners carry rppd and cap_cmim bcs at ss and wcs at ff; the conventional pairing is not run yet | Corners in place; crossing runs not built yet |
| R3 rppd budget | trip rows at both extremes (`signoff run`); the ±3 % width target | trip figures as in R1; the ±3 % target does not exist yet | Target not built yet |
| R4 dynamic trip error | `trip.dyn_offset_mv` at every corner (`signoff run`) | 0.5 to 11.5 mV, largest at 125 °C, against the 5 mV budget | Printed; over the budget, listed |
| R5 forward-biased wells | `boost.well_fwd_v` at every corner (`signoff sim … boost`) | 0.198 to 0.222 V against 0.3 V | Met (no locked row judges it) |
| R6 gate overstress | `boost.wl_stress_v` (`signoff sim … boost`); sequencer bench | 1.698 to 1.712 V against the 1.65 V gate limit; the sequencer bench is not built yet | Open, listed |
| R7 stale samples and range changes | system bench (`signoff run`, rows function_tt and function); sequencer bench and reset test | system.errors = 0 at tt, ss_cold and ff_hot; the sequencer bench and reset test are not built yet | Met in the system bench; bench not built yet |
| R8 partial boost at WL_IN's rise | `boost.partial_pulses` (`signoff sim … boost`) | 0 at tt, ss_cold and ff_hot | Met (no locked row judges it) |
| R9 memory not exercised | rows function_tt and function (`signoff run`) | 784 bits read at each corner, 0 wrong | Met |
| R10 CI time | CI log (`bash .ci/run`, 8 cores); trip search CPU time by hand at tt | 2511 s for the whole CI, over the 30-minute aim; about 13 s of CPU for one trip search, within 20 s | Search within budget; CI over its aim, noted in the design notes |
| S1 stale or late boost decision | `boost.partial_pulses` and the pulse after a 10 µs idle (`signoff sim … boost`) | 0 partial and 0 stale pulses at tt, ss_cold and ff_hot | Met (no locked row judges it) |
| S2 floating n-well | `boost.well_fwd_v`, including the rail recovering from 1.00 to 1.32 V with the boost on | 0.198 to 0.222 V | Met (no locked row judges it) |
| S3 swapped range settings | the range-check part of `system.errors` | 0 range errors at tt, ss_cold and ff_hot | Met |

Figures that no locked row judges (boost.well_fwd_v, boost.partial_pulses, boost.wl_stress_v, trip.dyn_offset_mv) are printed in each run's log but not gated by `signoff run`; the specification's lock holds no row for them.
