# Attempt 3: new sizing freedoms, and the extraction shift

**Tried.** (a) A differential-evolution search (population 20, fixed seeds) on static .dc sweeps of the schematic at the five corners and three temperatures, merit twice the largest distance of any trip from its nominal, mismatch estimate under 8 mV, detect current under 3.8 µA: first with the second cut's freedoms plus a second compare NMOS group of up to six fingers and the sg13_hv PMOS's n-well tied to its source (650 candidates), then in a high-S region with a narrow compare NMOS, a stronger compare PMOS and a denser diode (256 candidates). These scripts were exploratory and are not part of the project. (b) The extracted trip lay 22 to 26 mV below the schematic's at ss_cold_rhigh and 125 °C: the compare was redrawn so that no clock or VOUT track couples into CMP, PMID or VCMP, and the latch's input NMOS was widened (design notes, "Third attempt at the trip window" and "Extraction shift removed"); later the latch's capture pair was lengthened for the supply current (design failure 59).

**Runs.** The searches' best merits were 186.8 mV (no better than the second cut's 170 mV on the same measure) and 257 mV. After (b), the CI run of commit 0530c20 (`bash .ci/run`, extracted core) gave the trip rows below, and `signoff sim signoff/maytrip.toml trip --schematic` of the same version 1.0241 to 1.1863 V and 1.1172 to 1.2833 V; the extracted trip lies within −1.48 to +1.71 mV of the schematic's at all 30 points.

**Best figure.** 1.0245 to 1.1859 V (2 of 15 points outside: ss_cold_rhigh at 125 °C, ss_cold_rlow at −40 °C) and 1.1180 to 1.2834 V (3 of 15 outside: ss_cold_rhigh at 125 °C, ff_hot_rlow at −40 and 125 °C), extracted core.

**Why it missed.** The rppd term and the temperature slope both scale with 1/S; every knob of the search moved them together, and a larger S needs a narrower compare NMOS whose temperature cancellation then costs more than S gains (design notes, "Third attempt at the trip window").
