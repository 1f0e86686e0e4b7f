# Attempt 4: compare NMOS source degeneration and a weak-inversion compare PMOS

**Tried.** `make sizing-search` (scripts/trip_sizing_search.py): a differential evolution (population 25, seed 20240604) over static decks of the schematic, the detect stage, range switch and compare pair with the gain inverter and EVAL held high, at the five corners, −40, 27 and 125 °C and both settings, 30 trips a candidate. Freedoms: those of the second cut (both compare PMOS halves, the compare NMOS, the diode, the string and the tap) plus rppd source degeneration of the compare NMOS (0 to 40 segments of the string's width) and a compare PMOS sized down towards weak inversion. Every device at or above the kit's minimum W and L; mismatch estimate (group weights times the kit's sigmas, the degeneration resistor's draws included) at most 8 mV; supply current row, counted with WL_IN pulsing at the worse setting, under 10 µA. Merit: the largest distance of any of the 30 trips from its nominal. Adoption rule: all 30 points inside both windows with at least 5 mV to each edge.

**Search run.** 1,500 candidates plus the drawn sizing, 5 workers, 3206 s wall and 10015 s of ngspice CPU (build/sizing-search/results.md). Static predictions on the schematic. 1,084 of the candidates had some trip outside the decks' 0.90 to 1.45 V sweep and scored as failures. A first run of the script, which ranked candidates by their merit as run rather than by the spread that each would have once its string and tap re-centre both settings, was stopped after 300 candidates with none better than the drawn sizing, and its results were not kept. Three candidates passed the adoption rule, all small variations of one sizing (the best below).

**From the search's best to the drawn sizing.** Two changes were needed before the best candidate could be drawn and pass the trip bench; both were worked out with `python3 scripts/trip_sizing_search.py candidate-zero` (static, schematic, the committed cells) and single trip-bench runs on edited copies of the cells, one ngspice thread a run:

1. The diode's five fingers cannot stand as two equal common-centroid halves. Four fingers of 9.75/7.38 µm (the same total W and L) moved the trips by −9 to −28 mV, because the finger width moves the threshold: at 2 µA and tt, 27 °C the diode's Vgs is 187.8 mV with 7.8 µm fingers and 182.6 mV with 9.75 µm ones. Four fingers of 7.8/7.38 µm keep the finger, and the string and tap re-centred by the script's own centring step put the spread back.
2. The search judges static trips only. With its long compare PMOS (6 × 0.81/8.47 and 6 × 0.63/8.78 µm, 74 µm² of gate on VCMP) the flag row failed at every point tried (flag_errors 2 at ss_cold_rhigh, schematic): a 60 mV rail step kicked VCMP by about 15 mV through the PMOS gate capacitance, as much as the compare's own instant response to the step, and VCMP recovered through the diode with a time constant of about 35 ns, so each decision came one strobe late. Both PMOS halves at half the search's W and L (a quarter of the gate) gave no wrong flag at 20 points (five corners, −40 and 125 °C, both settings, schematic); at 0.6 of W and L one point still failed.

A one-segment tap (26.7 µm in the search's best) is longer than a string row is tall, so the tap is one rppd of two segments (b = 1), whose effective length in the kit model is twice the segment plus 1.27 µm for the bend; folding the search's 26.71 µm tap this way (two of 12.72 µm) left its static trips unchanged to 0.1 mV.

| | Drawn before | Search's best | Drawn now |
|---|---|---|---|
| Compare sg13_hv PMOS | 6 × 0.33/3.29 µm | 6 × 0.81/8.47 µm | 6 × 0.41/4.24 µm |
| Compare sg13_lv PMOS | 6 × 0.15/3.9 µm | 6 × 0.63/8.78 µm | 6 × 0.32/4.39 µm |
| Compare NMOS | 24 × 0.47/2.97 µm | 24 × 0.49/0.97 µm | 24 × 0.49/0.97 µm |
| Degeneration | none | 17 rppd segments of 1/6.88 µm, about 30.4 kΩ | as the search's |
| Diode | 4 × 7.67/3.22 µm | 5 × 7.8/7.38 µm | 4 × 7.8/7.38 µm |
| String | 79 + 1 segments of 1/17.25 µm | 90 segments of 1/14.24 µm and one of 1/26.71 µm | 90 segments of 1/15.58 µm; tap two of 1/13.94 µm |
| Static prediction, 1.10 V setting | 1.0234 to 1.1847 V | 1.0412 to 1.1588 V | 1.0484 to 1.1517 V |
| Static prediction, 1.20 V setting | 1.1165 to 1.2827 V | 1.1415 to 1.2579 V | 1.1422 to 1.2587 V |
| Nearest window edge (static) | −14.8 mV | +11.2 mV | +11.3 mV |
| S at tt, 27 °C | 0.128 and 0.099 | 0.202 and 0.186 | 0.208 and 0.193 |
| Mismatch estimate | 5.78 and 7.51 mV | 4.50 and 4.92 mV | 4.64 and 5.00 mV |
| sf at 125 °C (typical passives, static) | 0.9653 and 1.0609 V | 1.0084 and 1.1093 V | 1.0202 and 1.1203 V (trip bench, extracted, `make crossings`) |
| fs at −40 °C (typical passives, static) | 1.1972 and 1.3089 V | 1.1849 and 1.2760 V | 1.1731 and 1.2593 V (trip bench, extracted, `make crossings`) |

**Runs on the drawn sizing.** Trip bench at all 30 points and its 60 mismatch samples, `signoff sim signoff/maytrip.toml trip -j 8` on this version (extracted detect, rangesw, compare and latch): 1.0495 to 1.1538 V and 1.1425 to 1.2612 V, every point inside both windows; sigma 4.86 and 5.11 mV at tt; no wrong flag at any point or sample. The same bench on the schematic (`--schematic --samples 0`): 1.0482 to 1.1532 V and 1.1430 to 1.2603 V. The extracted trip lies −0.60 to +2.00 mV from the schematic's, with dynamic offsets of −0.5 to +2.5 mV. A first drawing of the degeneration resistor below the compare's clock tier had put up to +6.7 mV between them (design notes, failure 65).

**Outcome.** Adopted. The trip rows are met on the extracted core, at least 8.8 mV from the nearest edge (1.20 V setting, ss_cold_rlow at 125 °C, 1.2612 V; the 1.10 V setting keeps 16.2 mV, ss_cold_rlow at −40 °C, 1.1538 V). The skewed crossings, rerun on this sizing (`make crossings`), still miss at sf at 125 °C (1.0202 and 1.1203 V), at fs at −40 °C at the 1.10 V setting (1.1731 V) and at fs at 125 °C at the 1.20 V setting (1.2789 V); the locked corners do not include them (signoff/pending).

**Best figure.** 1.0495 to 1.1538 V and 1.1425 to 1.2612 V, extracted core (the run above; the CI run of commit d60b97b gave the same figures, 1259 s).
