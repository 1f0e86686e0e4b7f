# Attempt 1: the first cut

**Tried.** One compare NMOS of 0.15/0.5 µm against two sg13_hv PMOS of 0.3/2 µm, one diode of 10/5 µm, and a 42-segment rppd string of 12 µm segments (about 140 kΩ), sized for the three corners that the specification first held (tt, ss_cold, ff_hot).

**Runs.** `signoff sim signoff/maytrip.toml trip` on the schematic netlists at those three corners, each at −40, 27 and 125 °C: 1.063 to 1.147 V and 1.169 to 1.262 V, inside both windows, with a trip mismatch sigma of 48.7 and 57.2 mV at tt against 12 mV (design notes, "Trip figures of the first cut"). The locked corners then gained rppd at both ends of its corner (ss_cold_rlow, ss_cold_rhigh, ff_hot_rlow, ff_hot_rhigh); a static sweep of the same schematic at the five locked corners and three temperatures put the trip at 0.967 to 1.233 V and 1.053 to 1.380 V (design notes, "Second cut").

**Best figure.** 0.967 to 1.233 V (1.10 V setting) and 1.053 to 1.380 V (1.20 V setting), schematic, static, five corners.

**Why it missed.** The rppd corner moves the string current and so the diode's node by about 3 mV per percent, which a small S (switching point slope less VCMP's slope) multiplies into the trip; and the single narrow compare NMOS gave the mismatch sigma four to five times its limit.
