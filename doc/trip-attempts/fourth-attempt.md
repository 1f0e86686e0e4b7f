# Attempt 4: compare NMOS source degeneration and a weak-inversion compare PMOS

**Tried.** `make sizing-search` (scripts/trip_sizing_search.py): a differential evolution (population 25, seed 20240604) over static decks of the schematic, the detect stage, range switch and compare pair with the gain inverter and EVAL held high, at the five corners, −40, 27 and 125 °C and both settings, 30 trips a candidate. Freedoms: those of the second cut (both compare PMOS halves, the compare NMOS, the diode, the string and the tap) plus rppd source degeneration of the compare NMOS (0 to 40 segments of the string's width) and a compare PMOS sized down towards weak inversion. Every device at or above the kit's minimum W and L; mismatch estimate (group weights times the kit's sigmas, the degeneration resistor's draws included) at most 8 mV; supply current row, counted with WL_IN pulsing at the worse setting, under 10 µA. Merit: the largest distance of any of the 30 trips from its nominal. Adoption rule: all 30 points inside both windows with at least 5 mV to each edge.

**Run.** 1,500 candidates plus the drawn sizing, 5 workers, 3206 s wall and 10015 s of ngspice CPU (build/sizing-search/results.md). Static predictions on the schematic. 1,084 of the candidates had some trip outside the decks' 0.90 to 1.45 V sweep and scored as failures. A first run of the script, which ranked candidates by their merit as run rather than by the spread that each would have once its string and tap re-centre both settings, was stopped after 300 candidates with none better than the drawn sizing, and its results were not kept.

| | Drawn sizing | Best candidate |
|---|---|---|
| Compare sg13_hv PMOS | 6 × 0.33/3.29 µm | 6 × 0.81/8.47 µm |
| Compare sg13_lv PMOS | 6 × 0.15/3.9 µm | 6 × 0.63/8.78 µm |
| Compare NMOS | 24 × 0.47/2.97 µm | 24 × 0.49/0.97 µm |
| Degeneration | none | 17 rppd segments of 1/6.88 µm, about 30.4 kΩ |
| Diode | 4 × 7.67/3.22 µm | 5 × 7.8/7.38 µm |
| String | 79 + 1 segments of 1/17.25 µm | 90 segments of 1/14.24 µm and one of 1/26.71 µm |
| Trips, 1.10 V setting | 1.0234 to 1.1847 V | 1.0412 to 1.1588 V |
| Trips, 1.20 V setting | 1.1165 to 1.2827 V | 1.1415 to 1.2579 V |
| Merit | 84.7 mV | 58.8 mV (ss_cold_rhigh, 125 °C, 1.10 V setting) |
| Nearest window edge | −14.8 mV | +11.2 mV |
| S at tt, 27 °C | 0.128 and 0.099 | 0.202 and 0.186 |
| Mismatch estimate | 5.78 and 7.51 mV | 4.50 and 4.92 mV |
| Supply current row (estimate) | 8.83 µA | 8.66 µA |
| sf at 125 °C (typical passives) | 0.9653 and 1.0609 V | 1.0084 and 1.1093 V |
| fs at −40 °C (typical passives) | 1.1972 and 1.3089 V | 1.1849 and 1.2760 V |

**Outcome.** The best candidate passes the static adoption rule, the first sizing of any attempt to do so; two others passed as well. It is not adopted yet: it has not been drawn, and the trip and mismatch rows have not judged it, so the drawn sizing stays in cells/ and the trip rows stay pending with the drawn sizing's figures. It uses the degeneration rather than a narrow compare PMOS: its PMOS halves are long but not narrow. Its S is about 0.2, against 0.1 to 0.13 for the drawn sizing; its compare NMOS is shorter and degenerated, and its diode has five fingers, so the common-centroid group must be redrawn for it. The skewed crossings sf at 125 °C and fs at −40 °C still lie outside the windows.

**Best figure.** Static prediction 1.0412 to 1.1588 V and 1.1415 to 1.2579 V (schematic, not yet confirmed by the trip bench); the trip rows' best measured figure stays the third attempt's.
