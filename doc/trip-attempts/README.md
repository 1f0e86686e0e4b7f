# Attempts at the trip window

The trip rows (trip_1v10, 1.03 to 1.17 V; trip_1v20, 1.13 to 1.27 V; five corners, each at −40, 27 and 125 °C) have been missed after each attempt below. One file an attempt: what was tried, the run that made its figures, and the best figure. The design notes give the reasoning at length (sections "Trip figures of the first cut", "Second cut: five corners and trip mismatch", "Third attempt at the trip window" and "Extraction shift removed").

| Attempt | File | Best figure, 1.10 V and 1.20 V settings |
|---|---|---|
| 1, the first cut | first-cut.md | 0.967 to 1.233 V and 1.053 to 1.380 V (schematic, static sweep, five corners) |
| 2, the second cut | second-cut.md | 1.020 to 1.184 V and 1.113 to 1.280 V (schematic trip bench); 0.994 to 1.179 V and 1.094 to 1.277 V extracted |
| 3, new freedoms and the extraction shift | third-attempt.md | 1.0245 to 1.1859 V and 1.1180 to 1.2834 V (extracted, CI run of 0530c20) |
| 4, degeneration and a weak-inversion compare PMOS | fourth-attempt.md | static prediction 1.0412 to 1.1588 V and 1.1415 to 1.2579 V (schematic, best of 1,500 candidates; not yet drawn or confirmed by the trip bench) |
