# Attempt 2: the second cut

**Tried.** 24 matched compare NMOS fingers of 0.47/2.97 µm; a compare PMOS of 6 sg13_hv fingers of 0.33/3.29 µm in series with 6 sg13_lv fingers of 0.15/3.9 µm; a diode of 4 fingers of 7.67/3.22 µm in weak inversion at about 2.4 µA; an 80-segment string of 17.25 µm segments (about 380 kΩ) with the tap one segment above VDET; the compare's clocked supply switches removed. The sizes came from a simplex search over ten free sizes on static .dc sweeps of the schematic at the five corners and three temperatures, with both windows centred and a mismatch estimate under 8 mV (exploratory scripts, not part of the project; design notes, "Second cut").

**Runs.** The search predicted 1.023 to 1.185 V and 1.117 to 1.283 V. `signoff sim signoff/maytrip.toml trip` on the schematic netlists (five corners, three temperatures, 30 mismatch samples at tt) gave 1.020 to 1.184 V and 1.113 to 1.280 V, 2 and 3 of 15 points outside, and a mismatch sigma of 5.98 and 7.75 mV. The first drawn core's extraction gave 0.994 to 1.179 V and 1.094 to 1.277 V (CI run of the drawn core, before the extraction shift was removed).

**Best figure.** 1.020 to 1.184 V and 1.113 to 1.280 V, schematic trip bench.

**Why it missed.** Three terms of similar size add at ss: the rppd corner (about ±30 mV), the trip's temperature slope at ss (−90 to −130 mV from −40 to 125 °C) and the process residue; the compare pair's PMOS shift is not cancelled, so the skewed corners sf and fs lie further out still.
