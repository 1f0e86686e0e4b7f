# Attempts at the trip window

The trip rows (trip_1v10, 1.03 to 1.17 V; trip_1v20, 1.13 to 1.27 V; five corners, each at −40, 27 and 125 °C) were missed after each of the first three attempts below and are met after the fourth. One file an attempt: what was tried, the run that made its figures, and the best figure. The design notes give the reasoning at length (sections "Trip figures of the first cut", "Second cut: five corners and trip mismatch", "Third attempt at the trip window", "Extraction shift removed" and "Fourth attempt at the trip window").

| Attempt | File | Best figure, 1.10 V and 1.20 V settings |
|---|---|---|
| 1, the first cut | first-cut.md | 0.967 to 1.233 V and 1.053 to 1.380 V (schematic, static sweep, five corners) |
| 2, the second cut | second-cut.md | 1.020 to 1.184 V and 1.113 to 1.280 V (schematic trip bench); 0.994 to 1.179 V and 1.094 to 1.277 V extracted |
| 3, new freedoms and the extraction shift | third-attempt.md | 1.0245 to 1.1859 V and 1.1180 to 1.2834 V (extracted, CI run of 0530c20) |
| 4, degeneration and a weak-inversion compare PMOS | fourth-attempt.md | 1.0495 to 1.1538 V and 1.1425 to 1.2612 V (extracted, `signoff sim signoff/maytrip.toml trip` on the drawn sizing), both met |
