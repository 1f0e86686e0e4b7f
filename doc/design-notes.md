# Maytrip design notes

These notes record how the first transistor-level cut of Maytrip was sized, and each design failure met on the way with its cause and fix. Every figure names the run that made it and whether it comes from the schematic, an extracted layout or the model. The early sections predate the drawn core, so their circuit figures are from the schematic netlists; later ones say which netlist each figure comes from.

## Device shifts

`make devices` runs benches/devices.spice at the kit's tt, ss and ff MOS corners and prints the table below (scripts/devices_table.py). The threshold is taken at a constant current of 100 nA × W/L at |Vds| = 50 mV, and β from the peak linear-region transconductance. The shifts are at 27 °C; the drift is over −40 to 125 °C at tt. Devices are 1 µm wide unless the name says wide (10 µm) or narrow (0.15 µm for sg13_lv, 0.3 µm for sg13_hv PMOS). The gate sweep starts 0.4 V beyond off, because at ff and 125 °C the narrow sg13_lv NMOS at L ≥ 2 µm passes its threshold current below 0 V (−1 to −29 mV).

| Device | L (um) | Vth tt 27 C (mV) | dVth ss (mV) | dVth ff (mV) | beta ss/tt | beta ff/tt | dVth/dT tt (uV/K) | beta 125 C / -40 C |
|---|---|---|---|---|---|---|---|---|
| hv_nmos | 0.45 | 611 | +73 | -74 | 0.964 | 1.039 | -674 | 0.424 |
| hv_nmos | 0.5 | 622 | +65 | -66 | 0.962 | 1.041 | -695 | 0.419 |
| hv_nmos | 1 | 599 | +46 | -49 | 0.956 | 1.050 | -815 | 0.402 |
| hv_nmos | 3 | 582 | +45 | -47 | 0.943 | 1.066 | -988 | 0.417 |
| hv_nmos | 10 | 573 | +45 | -48 | 0.938 | 1.073 | -1034 | 0.417 |
| hv_pmos | 0.4 | 641 | +75 | -76 | 0.931 | 1.080 | -1005 | 0.626 |
| hv_pmos | 0.5 | 660 | +67 | -67 | 0.939 | 1.067 | -1029 | 0.590 |
| hv_pmos | 1 | 687 | +56 | -56 | 0.953 | 1.047 | -1042 | 0.535 |
| hv_pmos | 3 | 706 | +53 | -52 | 0.959 | 1.039 | -1040 | 0.522 |
| hv_pmos | 10 | 712 | +52 | -51 | 0.962 | 1.036 | -1040 | 0.523 |
| hv_pmos_narrow | 0.5 | 632 | +79 | -80 | 0.933 | 1.075 | -1057 | 0.513 |
| hv_pmos_narrow | 1 | 656 | +61 | -61 | 0.951 | 1.050 | -1001 | 0.476 |
| hv_pmos_narrow | 2 | 670 | +55 | -54 | 0.957 | 1.042 | -965 | 0.474 |
| hv_pmos_narrow | 5 | 679 | +52 | -51 | 0.960 | 1.038 | -946 | 0.480 |
| lv_nmos | 0.13 | 452 | +61 | -61 | 1.014 | 0.968 | -676 | 0.651 |
| lv_nmos | 0.5 | 262 | +56 | -53 | 0.979 | 1.015 | -819 | 0.410 |
| lv_nmos | 1 | 225 | +52 | -49 | 0.974 | 1.024 | -828 | 0.377 |
| lv_nmos | 3 | 191 | +44 | -42 | 0.971 | 1.031 | -834 | 0.357 |
| lv_nmos | 10 | 166 | +37 | -36 | 0.970 | 1.033 | -838 | 0.351 |
| lv_nmos_narrow | 0.13 | 421 | +88 | -83 | 1.004 | 0.960 | -752 | 0.629 |
| lv_nmos_narrow | 0.3 | 280 | +91 | -88 | 0.969 | 1.013 | -879 | 0.485 |
| lv_nmos_narrow | 0.5 | 234 | +89 | -86 | 0.963 | 1.026 | -899 | 0.440 |
| lv_nmos_narrow | 0.7 | 213 | +87 | -84 | 0.961 | 1.032 | -905 | 0.422 |
| lv_nmos_narrow | 1 | 196 | +85 | -82 | 0.959 | 1.036 | -909 | 0.408 |
| lv_nmos_narrow | 2 | 172 | +80 | -79 | 0.958 | 1.040 | -913 | 0.394 |
| lv_nmos_narrow | 5 | 150 | +75 | -74 | 0.957 | 1.042 | -917 | 0.385 |
| lv_nmos_narrow | 10 | 137 | +71 | -70 | 0.958 | 1.043 | -919 | 0.382 |
| lv_nmos_wide | 0.5 | 227 | +49 | -46 | 0.982 | 1.012 | -820 | 0.392 |
| lv_nmos_wide | 1 | 192 | +44 | -42 | 0.977 | 1.021 | -827 | 0.361 |
| lv_nmos_wide | 2 | 169 | +40 | -37 | 0.974 | 1.027 | -831 | 0.347 |
| lv_nmos_wide | 5 | 148 | +34 | -32 | 0.973 | 1.030 | -834 | 0.339 |
| lv_nmos_wide | 10 | 135 | +30 | -29 | 0.972 | 1.031 | -836 | 0.336 |
| lv_pmos | 0.13 | 449 | +76 | -71 | 0.929 | 1.161 | -775 | 0.729 |
| lv_pmos | 0.5 | 378 | +49 | -52 | 0.979 | 1.041 | -641 | 0.602 |
| lv_pmos | 1 | 363 | +49 | -52 | 0.986 | 1.027 | -627 | 0.575 |
| lv_pmos | 3 | 353 | +49 | -53 | 0.992 | 1.017 | -617 | 0.559 |
| lv_pmos | 10 | 350 | +50 | -53 | 0.994 | 1.014 | -614 | 0.554 |
| lv_pmos_narrow | 0.5 | 381 | +67 | -82 | 0.976 | 1.002 | -642 | 0.502 |
| lv_pmos_narrow | 1 | 366 | +67 | -82 | 0.976 | 1.000 | -602 | 0.487 |
| lv_pmos_narrow | 2 | 357 | +68 | -83 | 0.975 | 0.999 | -583 | 0.480 |
| lv_pmos_narrow | 5 | 352 | +68 | -83 | 0.975 | 0.998 | -573 | 0.476 |

Three facts from the table set the detector:

- A wide, long sg13_lv NMOS moves least with process (+37 mV at ss for 1 µm × 10 µm, and +34 mV for the 10 µm × 5 µm diode).
- A narrow sg13_lv NMOS moves most (+85 to +91 mV at ss for W = 0.15 µm), almost independent of its length, because the kit's narrow-width term adds to the process shift.
- The PMOS shifts are close to 50 mV whatever the flavour once L ≥ 0.5 µm, and the sg13_hv PMOS has the largest threshold and the steepest temperature drift (−1.04 mV/K).

## Device mismatch

The kit's mismatch sections (mos_tt_mismatch and the like) draw, for each instance, a threshold shift of sigma A_vt/√(WL), a mobility factor of sigma A_β/√(WL), and absolute width and length deviations of sigma σW and σL that do not shrink with area (W and L in µm). So σVth² = A_vt²/(WL) + (∂Vth/∂W·σW)² + (∂Vth/∂L·σL)², and (σβ/β)² = A_β²/(WL) + (∂lnβ/∂W·σW)² + (∂lnβ/∂L·σL)². The kit's values are A_vt = 3.9, 2.2 and 4.5 mV·µm, A_β = 0.50, 0.33 and 0.40 %·µm, σW = 4, 4 and 3 nm and σL = 2, 2 and 3 nm for sg13_lv NMOS, sg13_lv PMOS and sg13_hv PMOS. A copy made with m divides the area terms by √m but keeps one width and length draw, so matched devices are repeated instances.

`make mismatch` checks the formula: benches/device_mismatch.spice at mos_tt for the width and length slopes (copies 10 nm off), and at mos_tt_mismatch with seeds 1 to 30, set as the sign-off sets its samples; scripts/device_mismatch.py takes the threshold by linear extrapolation at peak gm, which a mobility factor does not move, at 27 °C and |Vds| = 50 mV. From the schematic device bench:

| Device | W x L (um) | A_vt (mV um) | A_beta (% um) | sigma_W, sigma_L (nm) | dVth/dW, dVth/dL (mV/nm) | sigma Vth: area, W, L terms (mV) | sigma Vth predicted (mV) | sigma Vth of seeds (mV) | sigma beta/beta predicted (%) | sigma beta/beta of seeds (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | 0.15 x 0.5 | 3.90 | 0.50 | 4, 2 | +0.23, -0.17 | 14.2, 0.9, 0.3 | 14.3 | 12.3 | 2.70 | 2.23 |
| lv_pmos | 0.15 x 1 | 2.20 | 0.33 | 4, 2 | -0.02, -0.02 | 5.7, 0.1, 0.0 | 5.7 | 5.1 | 2.83 | 3.74 |
| hv_pmos | 0.3 x 2 | 4.50 | 0.40 | 3, 3 | +0.11, +0.01 | 5.8, 0.3, 0.0 | 5.8 | 5.7 | 1.00 | 1.18 |

A 30-sample sigma is uncertain by about 13 %; a repeat by hand with the same bench and seeds 31 to 130 gave 13.9, 6.3 and 6.2 mV and 2.49, 2.69 and 1.03 %, within 10 % of the formula on every entry. At 0.15 × 0.5 µm the compare NMOS's threshold sigma is almost all area term: its width draw adds 0.9 mV through the narrow-width slope.

## Choice of devices (design review R1)

The trip is the rail at which VCMP equals the compare inverter's switching point. In the notation of the architecture's "Trip point" section, a threshold shift moves the trip by (ΔVtn,d − ΔVtn,c/(1 + r) + r·Δ|Vtp|/(1 + r)) / S, where S is the difference between the slopes of the inverter's switching point and of VCMP against the rail. S is small (about 0.25 to 0.4), so every uncancelled millivolt of threshold is multiplied by three or four. Equal diode and compare devices therefore move the trip by well over 100 mV at ss (a static sweep of equal sg13_lv devices gave 1.20 V at tt and 1.33 V at ss).

The chosen pair cancels the NMOS term with the narrow-width effect:

| Device | Choice | Why |
|---|---|---|
| Diode | sg13_lv NMOS, W = 10 µm, L = 5 µm | Small process shift (+34 mV at ss), low mismatch from its 50 µm² area |
| Compare NMOS | sg13_lv NMOS, W = 0.15 µm, L = 0.5 µm | Narrow, so its shift (+89 mV) is about (1 + r) times the diode's plus r times the PMOS's |
| Compare PMOS | sg13_hv PMOS, 2 fingers of 0.3 µm, L = 2 µm | Sets r near 0.4; its −1.04 mV/K drift balances the diode's overdrive drift |
| Resistor | rppd, 150 kΩ, 1 µm wide, tap at one segment in 42 | Sets the 1.10 V trip with VDET; the tap lifts it to 1.20 V |

The choice came from static .dc sweeps of several hundred candidate sizings (diode size, resistor, compare lengths and widths, PMOS flavour) at tt 27 °C, ss with rppd bcs and ff with rppd wcs, each at −40, 27 and 125 °C, with the compare stage's header and footer switches and the gain inverter in place. For the chosen sizing that sweep predicted, at the 1.10 V setting, a static trip of 1.097 V at tt 27 °C, 1.109 V at ss_cold (+12 mV) and 1.105 V at ff_hot (+8 mV), and a spread of 1.036 to 1.131 V over all nine points. At a tap fraction of 0.02 it predicted 1.181 V at tt, 1.166 V at ss_cold (−15 mV) and 1.218 V at ff_hot (+37 mV). These are predictions from exploratory schematic-level sweeps; the trip rows of `signoff run` are the figures that count.

## Trip figures of the first cut

`signoff sim signoff/maytrip.toml trip` on the schematic netlists, at the three locked corners, each at −40, 27 and 125 °C:

| Setting | tt (−40 / 27 / 125 °C) | ss_cold process (−40 / 27 / 125 °C) | ff_hot process (−40 / 27 / 125 °C) |
|---|---|---|---|
| 1.10 V | 1.121 / 1.115 / 1.094 V | 1.116 / 1.096 / 1.063 V | 1.143 / 1.147 / 1.134 V |
| 1.20 V | 1.201 / 1.209 / 1.211 V | 1.183 / 1.178 / 1.169 V | 1.236 / 1.256 / 1.262 V |

The dynamic offset (clocked trip less static trip) is 0.5 to 11.5 mV, largest at 125 °C. Every flag step gave the right first latched flag. The trip mismatch sigma at tt is 48.7 mV (1.10 V) and 57.2 mV (1.20 V) over 30 samples, four to five times the 12 mV limit.

## Second cut: five corners and trip mismatch (design review T1 and T2)

The first cut missed the trip window at the two corners that the lock added, where rppd runs against the transistors: a static sweep put its 1.10 V trip at 0.967 to 1.233 V over the five corners and three temperatures, and its trip mismatch sigma was 48.7 and 57.2 mV. The second cut changes four things in the detector core.

| Device | First cut | Second cut | Why |
|---|---|---|---|
| Compare NMOS | 1 × 0.15/0.5 µm | 24 matched fingers of 0.47/2.97 µm (33 µm²) | Area for the mismatch; the part-narrow width keeps enough of the narrow-width corner shift to cancel the diode's |
| Compare PMOS | sg13_hv, 2 × 0.3/2 µm | 6 sg13_hv fingers of 0.33/3.29 µm in series with 6 narrow sg13_lv fingers of 0.15/3.9 µm | The thin-oxide half has a smaller threshold drift and a larger ss shift, so its share sets the trip's temperature slope |
| Diode | 1 × 10/5 µm | 4 matched fingers of 7.67/3.22 µm | Common-centroid layout; in weak inversion at 2.4 µA, which cuts the rppd sensitivity |
| String | 42 segments of 12 µm, 140 kΩ | 80 equal segments of 17.25 µm, about 380 kΩ, tap one segment above VDET | The detect current falls from 6.4 µA to about 2.4 µA at 1.2 V |
| Compare supply switches | header and footer clocked by EVAL | removed; the compare pair stays biased while EN is high | See design failure 18 |

How the trip moves. The inverter's switching point is homogeneous in its NMOS source, its threshold and the rail, so its weights on the compare NMOS threshold and on the rail add up to one, and so do its weights on the PMOS threshold and the rail's slope term. With s the switching point's slope against the rail, the compare NMOS enters with weight (1 − s)/S, the diode with −1/S and the PMOS with s/S, where S is s less the slope of VCMP. Cancelling the NMOS and PMOS shifts at ss and ff together needs (1 − s)·ΔVtn,c = ΔVtn,d + s·Δ|Vtp|, so the compare NMOS must move more than the diode, which only a narrow device does (device table: +80 to +89 mV for W = 0.15 µm against +30 to +40 mV for a wide, long diode). A larger s buys a larger S and a smaller mismatch, but needs a still narrower compare NMOS, and every step toward it moved the trip's temperature slope further from zero in the sweeps.

A detect stage that also carries a PMOS threshold was weighed, so that NMOS and PMOS could cancel separately and the skewed corners sf and fs would close too. To cancel the compare's PMOS term, VCMP must rise by s·Δ|Vtp| through a PMOS of the detect stage. Taken from a PMOS diode's node, that term brings its own slope against the rail, which S loses. With the kit's PMOS shifts (49 to 79 mV across flavours, lengths and widths, at most 1.6 times one another), S falls to about a third of s or less, which would triple the mismatch and the rppd and temperature sensitivities. It was not taken; the skewed corners stay crossings, recorded below.

How the sizes were found. A static .dc sweep of the detect stage, range switch and compare pair with the gain inverter (EVAL held high), at the five corners and −40, 27 and 125 °C, gave the trip's spread for each candidate, and a gate-offset run at tt gave each device's threshold weight for an estimate of the mismatch from the kit's A_vt. A simplex search over the ten free sizes (both compare PMOS halves, the diode, the compare NMOS, the string and the tap) minimised the larger of the two settings' spreads with both windows centred and the mismatch estimate under 8 mV. These exploratory scripts are not part of the project; their figures are predictions, and the trip rows of sign-off are the figures that count. For the chosen sizes they predicted 1.023 to 1.185 V at the 1.10 V setting and 1.117 to 1.283 V at the 1.20 V setting (spreads of 162 and 166 mV against the 140 mV windows), and a mismatch sigma of 5.7 and 7.4 mV.

The best spread found is wider than the window. Three terms of similar size add at ss: the rppd corner (about ±30 mV, from the diode's current through a small S), the temperature slope at ss (about −90 to −130 mV from −40 to 125 °C, against −25 to −60 mV at ff) and the process residue. The diode sits deep in weak inversion at ss, where its Vgs falls fastest with temperature; more current density flattens that slope but raises the rppd term by as much.

Trip figures of the second cut, from `signoff sim signoff/maytrip.toml trip` on the schematic netlists (five corners, each at −40, 27 and 125 °C; 30 mismatch samples at tt):

| Setting | tt (−40 / 27 / 125 °C) | ss_cold_rlow | ss_cold_rhigh | ff_hot_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|
| 1.10 V | 1.134 / 1.103 / 1.046 V | 1.184 / 1.157 / 1.097 V | 1.149 / 1.106 / 1.020 V | 1.149 / 1.131 / 1.124 V | 1.099 / 1.063 / 1.038 V |
| 1.20 V | 1.223 / 1.204 / 1.163 V | 1.262 / 1.250 / 1.211 V | 1.217 / 1.186 / 1.113 V | 1.272 / 1.267 / 1.280 V | 1.203 / 1.176 / 1.166 V |

| Row | Limit | First cut (three corners) | Second cut (five corners) |
|---|---|---|---|
| trip_1v10 | 1.03 to 1.17 V | 1.063 to 1.147 V | 1.020 to 1.184 V, 2 of 15 points outside (ss_cold_rhigh at 125 °C, ss_cold_rlow at −40 °C) |
| trip_1v20 | 1.13 to 1.27 V | 1.169 to 1.262 V | 1.113 to 1.280 V, 3 of 15 outside (ss_cold_rhigh at 125 °C; ff_hot_rlow at −40 and 125 °C) |
| trip_sigma_1v10 | 12 mV | 48.7 mV | 5.98 mV, met |
| trip_sigma_1v20 | 12 mV | 57.2 mV | 7.75 mV, met |
| flag_1v10, flag_1v20 | 0 | 0 | 0 at every corner and temperature, met |

The dynamic offset is now −0.5 to −3.5 mV at every corner and temperature, against 0.5 to 11.5 mV in the first cut and 20 to 62 mV in the second cut's first form with clocked supply switches.

## Trip mismatch budget

`make sigma-budget` (scripts/sigma_budget.py) finds every transistor and resistor of the detector core by walking the netlists that benches/trip.spice includes, from its detector instance down to the kit devices, and runs the trip bench's circuit at mos_tt, res_typ and cap_typ, 27 °C, for both settings. The trip is the static one of the trip bench's bracket: the rail where the compare output equals the gain inverter's output on a .dc sweep with EVAL high, taken again on a 50 µV grid within 15 mV of the bench's 1 mV sweep, with reltol = 1e-6 and vntol = 1e-8 in place of the bench's tolerances, since a weight is a difference of microvolts. Each transistor is shifted alone with `alter` on the PSP instance inside the kit's wrapper: delvto by ±1 mV for the threshold weight, factuo by ±1 % for the β weight (central differences). Each rppd is shifted by ±1 kit sigma of each of its three r3_cmc mismatch draws (sheet resistance, width, length; sw_mman = 1 on that resistor alone). The threshold and β sigmas follow the formula of the device mismatch section, with area terms over √(m·W·L) and the width and length slopes taken from copies 10 nm off each size at mos_tt. A transistor's contribution is its two weights times its two sigmas in root-sum-square; devices whose every weight is under 0.01 (V/V, or V per unit of β) are folded into one row.

A known-answer deck runs first: with the drain voltage held, the gate step that restores the current after a 1 mV delvto is 1.000 mV for sg13_lv_nmos, 1.006 mV for sg13_lv_pmos and 1.015 mV for sg13_hv_pmos; a factuo of 1.01 raises a weak-inversion current by 1.0000, 1.0000 and 0.9999 %; one kit sigma of rppd sheet resistance raises a 1 µm × 12 µm segment by 0.42 %; and every copy returns to its untouched twin when the shift is undone. The PMOS figures show that the PSP delvto of a PMOS is not exactly a gate shift; the weights are per unit of delvto, which is what the kit's mismatch sections draw.

From the schematic netlists of the first cut (`make sigma-budget`, tt, 27 °C):

| Device | Flavour | W (um) | L (um) | ng | sigma Vth (mV) | sigma beta/beta (%) | 1.10 V: dtrip/dVth (mV/mV) | 1.10 V: dtrip/d(beta/beta) (mV/%) | 1.10 V: contribution (mV) | 1.20 V: dtrip/dVth (mV/mV) | 1.20 V: dtrip/d(beta/beta) (mV/%) | 1.20 V: contribution (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| compare XM5 | sg13_lv_nmos | 0.15 | 0.5 | 1 | 14.3 | 2.70 | -3.231 | +1.615 | 46.33 | -3.809 | +2.214 | 54.71 |
| compare XM4 | sg13_hv_pmos | 0.6 | 2 | 2 | 4.1 | 0.58 | +1.442 | -1.604 | 6.00 | +1.597 | -2.194 | 6.69 |
| detect XM4 | sg13_lv_nmos | 10 | 5 | 1 | 0.6 | 0.09 | +4.152 | -3.162 | 2.31 | +4.723 | -3.732 | 2.63 |
| compare XM8 | sg13_lv_nmos | 0.15 | 4 | 1 | 5.1 | 2.84 | +0.047 | -0.054 | 0.29 | +0.059 | -0.078 | 0.38 |
| compare XM7 | sg13_lv_pmos | 0.15 | 4 | 1 | 2.9 | 2.95 | -0.030 | +0.054 | 0.18 | -0.036 | +0.078 | 0.25 |
| others (53 devices, every weight below 0.01) | | | | | | | | | 0.14 | | | 0.06 |

| Device | Flavour | W (um) | L (um) | segments | 1.10 V: rsh, w, l (mV per kit sigma) | 1.10 V: contribution (mV) | 1.20 V: rsh, w, l (mV per kit sigma) | 1.20 V: contribution (mV) |
|---|---|---|---|---|---|---|---|---|
| detect XR2 | rppd | 1 | 12 | 1 | -0.03, +0.02, -0.01 | 0.04 | +0.40, -0.27, +0.08 | 0.49 |
| detect XR1 | rppd | 1 | 12 | 41 | -0.20, +0.13, -0.01 | 0.24 | -0.30, +0.20, -0.01 | 0.36 |

| Setting | Transistors RSS (mV) | Resistors RSS (mV) | Total RSS (mV) | Total with each W and L draw moving threshold and beta together (mV) | Trip bench, 30 samples (mV) |
|---|---|---|---|---|---|
| 1.10 V | 46.8 | 0.2 | 46.8 | 46.6 | 48.7 |
| 1.20 V | 55.2 | 0.6 | 55.2 | 54.9 | 57.2 |

The static budget is 3.5 to 4 % under the sigma of the trip bench's 30 samples at both settings, within the 13 % uncertainty of a 30-sample sigma; the budget leaves out the clocked trip's dynamic offset and the kit cells that drive the bench. The compare NMOS XM5 alone gives 46.3 of the 46.8 mV and 54.7 of the 55.2 mV: its 14.3 mV of threshold sigma times a weight of −3.2 and −3.8. The next terms are the sg13_hv PMOS (6.0 and 6.7 mV) and the diode (2.3 and 2.6 mV, from its weight of +4.2 and +4.7 on 0.6 mV). So the 12 mV limit needs XM5's threshold contribution cut about four- to fivefold, while the PMOS and diode terms can stay as they are; every device of the latch, the range switch and the equalising and clock paths has weights under 0.01. Weights of up to 0.005 on latch devices, which are off the static path, are at the resolution of the run. The run takes about 4.5 minutes with two ngspice processes. The last column takes each width and length draw as one draw that moves threshold and β together, which the table's root-sum-square of separate sigmas does not; the difference is 0.3 mV.

From the schematic netlists of the second cut (`make sigma-budget`, tt, 27 °C; the run lists every finger, summed here by matched group: weights add, contributions add in root-sum-square):

| Group | Fingers | Flavour | W x L (um) | sigma Vth of a finger (mV) | sigma beta/beta of a finger (%) | 1.10 V: dtrip/dVth, group (mV/mV) | 1.10 V: contribution (mV) | 1.20 V: dtrip/dVth, group (mV/mV) | 1.20 V: contribution (mV) |
|---|---|---|---|---|---|---|---|---|---|
| compare XM5 | 24 | sg13_lv_nmos | 0.47 x 2.97 | 3.3 | 0.97 | −6.41 | 4.34 | −8.54 | 5.78 |
| detect XM4 (diode) | 4 | sg13_lv_nmos | 7.67 x 3.22 | 0.8 | 0.13 | +7.26 | 2.86 | +9.32 | 3.66 |
| compare XM4 | 6 | sg13_hv_pmos | 0.33 x 3.29 | 4.3 | 0.87 | +1.27 | 2.30 | +1.42 | 2.62 |
| compare XM25 | 6 | sg13_lv_pmos | 0.15 x 3.9 | 2.9 | 2.94 | +0.11 | 0.83 | +0.16 | 1.32 |
| compare XM8, XM7 (gain stage) | 1 each | sg13_lv | 0.15 x 4 | 5.1, 2.9 | 2.84, 2.95 | +0.08, −0.05 | 0.58 | +0.11, −0.07 | 0.80 |
| rppd XR1, XR2 | 79 + 1 segments | rppd | 1 x 17.25 | | | | 0.13 | | 0.55 |
| Total (root-sum-square) | | | | | | | 5.8 | | 7.5 |
| Trip bench, 30 samples (`signoff sim … trip`, tt) | | | | | | | 5.98 | | 7.75 |

The group weights show how small S has become: the diode's weight of +7.3 (1.10 V) and +9.3 (1.20 V) is 1/S, so S is about 0.14 and 0.11, against 0.21 and 0.19 in the first cut. Area, not S, brought the sigma down: the compare NMOS's threshold sigma fell from 14.3 mV to 3.3 mV a finger, and 0.67 mV for the group of 24.

## Crossings and segment width (outside CI)

`make crossings` (scripts/crossings.py) runs the trip, boost, latch and range switch benches once at each crossing of benches/crossings.toml through `signoff sim`, two simulations at a time, at the crossing's temperature only (`--at temp`) and without mismatch samples, and writes build/crossings/results.md. ss and ff carry the conventional passive pairing (ss with rppd wcs and cap_cmim bcs, ff with rppd bcs and cap_cmim wcs); sf and fs carry typical passives at 1.00 V. A missed row (stretch rows aside), a wrong latch capture or a run that prints no figures is recorded as a failure and the other crossings still run. The latch and range switch benches print dotted figure names, which the script reads from their logs.

`make rppd-width` (scripts/rppd_width.py) copies cells/detect.spice under build/rppd-width/ with every rppd w times 0.97 and 1.03, runs the trip bench through a copy of the sign-off configuration that points at each, and tabulates the trips and their shifts from the drawn width.

First check of both targets on the first-cut detector (schematic netlists), one crossing or corner each:

| Run | Point | 1.10 V setting | 1.20 V setting | Other figures |
|---|---|---|---|---|
| `make crossings CROSSINGS=sf_cold` | sf, 1.00 V, −40 °C, typical passives | 1.035 V, met | 1.099 V, missed (1.13 to 1.27) | wl_high 1.385 V; wl_stress 1.716 V; latch 8 of 8 captures, 1.38 ns mid-rail resolution; range switch error under 2 µV |
| `make crossings CROSSINGS=ff_hot_1v00` | ff, 1.00 V, 125 °C, rppd bcs, cap_cmim wcs | 1.241 V, missed | 1.390 V, missed | wl_high 1.380 V; wl_stress 1.700 V; latch 8 of 8, 0.60 ns; range switch leakage 45 µV |
| `make rppd-width RPPD_CORNERS=tt` | tt at −40, 27, 125 °C | −6.2 to −13.4 mV narrower, +6.0 to +13.7 mV wider | −6.8 to −15.8 mV narrower, +6.5 to +15.8 mV wider | all in the window at tt |

Each crossing takes about 3.5 minutes (205 and 212 s), so all seven take about 25 minutes; the segment-width run took 43 s per width at tt for six trips. The ff_hot_1v00 trips equal those of the ff_hot_rlow corner at 125 °C, since the trip bench drives its own rail; the first cut was sized against the earlier three corners, before each extreme corner ran with rppd at both ends.

Full runs of both targets on the second cut (drawn cells extracted, capacitance only, through benches/crossings.toml, which includes the sign-off configuration; boost stage schematic), `make crossings`, 1728 s for the seven crossings:

| Crossing | 1.10 V trip | 1.20 V trip | Dynamic offset | Flags, latch | wl_high at 1.08 V | wl_peak at 1.27 V |
|---|---|---|---|---|---|---|
| ss_hot: ss, rppd wcs, cap_cmim bcs, 125 °C | 0.994 V, missed | 1.094 V, missed | −29.5, −23.5 mV | 0 wrong; 8 of 8 | 1.309 V | 1.565 V |
| ff_cold: ff, rppd bcs, cap_cmim wcs, −40 °C | 1.148 V | 1.273 V, missed | −1.5, −0.5 mV | 0 wrong; 8 of 8 | 1.343 V | 1.601 V, over 1.6 V |
| ff_hot_1v00: ff, rppd bcs, cap_cmim wcs, 125 °C, 1.00 V | 1.120 V | 1.277 V, missed | −6.5, −6.5 mV | 0 wrong; 8 of 8 | 1.332 V | 1.587 V |
| sf_cold: sf, typical passives, −40 °C | 1.077 V | 1.150 V | −4.5, −2.5 mV | 0 wrong; 8 of 8 | 1.331 V | 1.589 V |
| sf_hot: sf, typical passives, 125 °C | 0.947 V, missed | 1.047 V, missed | −18.5, −14.5 mV | 0 wrong; 8 of 8 | 1.321 V | 1.577 V |
| fs_cold: fs, typical passives, −40 °C | 1.195 V, missed | 1.308 V, missed | −2.5, −1.5 mV | 0 wrong; 8 of 8 | 1.331 V | 1.590 V |
| fs_hot: fs, typical passives, 125 °C | 1.135 V | 1.281 V, missed | −10.5, −8.5 mV | 0 wrong; 8 of 8 | 1.324 V | 1.579 V |

For the first cut at the same places (schematic, the first check above and the design review's hand runs with typical passives) the trips were 1.215 to 1.232 V and 1.313 to 1.374 V at fs, and 0.961 to 1.035 V and 1.055 to 1.099 V at sf, over −40 to 125 °C. The second cut's skewed trips lie 50 to 100 mV closer to the windows, but still outside them at fs, −40 °C and sf, 125 °C, because the compare's PMOS shift is not cancelled (second cut's section). The latch and the range switch worked at every crossing. The boost's peak at 1.27 V passes 1.6 V by 1 mV at ff, −40 °C, a crossing that no locked corner covers. Every miss here is listed in signoff/pending.

`make rppd-width` (schematic netlists, five corners, three temperatures, 1226 s): every segment 3 % narrower moves the trip by −4.1 to −17.2 mV, and 3 % wider by +4.7 to +17.3 mV, the largest at 125 °C and at the 1.20 V setting. It adds one point outside the windows to the drawn width's five (ff_hot_rhigh, 1.10 V setting, 125 °C: 1.027 V with narrower segments). It stays an unsimulated margin for the datasheet.

## Third attempt at the trip window

The trip rows still missed after the second cut (extracted core 0.994 to 1.179 V and 1.094 to 1.277 V). The third attempt tried two things: new sizing freedoms in the static search, and the extraction shift.

**Sizing search with new freedoms.** The exploratory static search of the second cut (detect stage, range switch, compare pair and gain inverter, EVAL held high, five corners at −40, 27 and 125 °C) was rerun as a differential evolution (population 20, fixed seeds) with the figure of merit twice the largest distance of any of the 15 trips from the setting's nominal, the larger of the two settings, so that a sizing counts only once centred. The mismatch estimate from the gate-offset weights was held under 8 mV and the detect current under 3.8 µA. The sizes of the second cut score 170 mV on this measure with the drawn 80-segment string (a spread of 162 and 166 mV).

| Run | Free sizes | Candidates | Best (mV) | Outcome |
|---|---|---|---|---|
| Second cut's freedoms plus two new ones | both compare PMOS halves, compare NMOS, diode, string length and tap, a second group of up to six compare NMOS fingers of its own width and length, and the sg13_hv PMOS's n-well tied to its source instead of VDD | 650 | 186.8 (continuous tap, 1.10 V setting 1.02 to 1.19 V) | no better than the second cut; the best candidates carry no second NMOS group, and the well tied to the source moved the spread from 162 to 186 mV at the second cut's sizes |
| High-S region | narrow 0.15 µm compare NMOS, a stronger compare PMOS, two denser diode fingers, detect current up to 5 µA | 256 | 257 | S reaches about 0.31 at tt (diode weight −3.2 against −7.2), but the trip's temperature slope is then −184 mV over the range with the diode at W/L 0.4, and +113 mV with rppd term 130 mV at W/L 0.1 |

These scripts are exploratory and not part of the project; their figures are static predictions on the schematic, and the trip rows of sign-off are the figures that count.

**Why the window stays out of reach with this topology.** Two terms of the trip share the factor 1/S. The rppd corner moves VCMP by n·V_T·ln(R_wcs/R_bcs) with the diode in weak inversion, 0.2 × n·V_T for the kit's 286 and 234 Ω/sq, about 7 mV at 27 °C and 9 mV at 125 °C (n ≈ 1.3), which S ≈ 0.14 turns into about 50 and 64 mV of trip; the trip bench measured 51 and 77 mV between ss_cold_rlow and ss_cold_rhigh at those temperatures. The term grows with absolute temperature and, once the diode leaves weak inversion, with its overdrive. The temperature slope is (dVCMP/dT − dVsw/dT)/S. The switching point's drift is the weighted difference of the compare thresholds' drifts, (1 − s)·dVtn/dT − s·d|Vtp|/dT, between about −0.6 and −0.1 mV/K for the kit's devices (device table), while a diode in weak inversion drifts by about −1 to −1.2 mV/K and more at ss, where its threshold is higher at the same current. Matching the drifts needs the diode nearer moderate inversion, which raises the rppd term, and every knob of the search (string length, diode size, compare lengths, PMOS halves) moved the two terms together, as in this one-step table at the second cut's sizes (static, schematic; temperature slope and rppd term are means over the four outer corners):

| Step | tt trip (V) | Temperature slope, 125 less −40 °C (mV) | rppd term, rlow less rhigh (mV) |
|---|---|---|---|
| second cut | 1.105 | −73 | +61 |
| string 14 µm segments | 1.164 | −30 | +72 |
| compare NMOS L 2.4 µm | 1.124 | −33 | +67 |
| four lv PMOS halves | 1.140 | −25 | +70 |
| diode fingers 9.5 µm | 1.016 | −116 | +48 |

A larger S is the only lever that cuts both, and its ceiling is set by the process cancellation, (1 − s)·ΔVtn,c = ΔVtn,d + s·Δ|Vtp|: with the narrowest compare NMOS (+89 mV at ss) against the wide diode (+34 mV) and a PMOS shift near 50 mV, s cannot pass about 0.4; the high-S run shows that the temperature cancellation then costs more than S gains.

**Extraction shift.** The extracted clocked trip at ss_cold_rhigh, 125 °C lies 22 to 26 mV below the schematic one. Runs of the trip bench at that point, and held-rail transients and searches on edited copies of the extracted netlist (capacitors removed one at a time), found three couplings that the schematic does not have:

1. The EQ riser ran 0.5 µm beside the VOUT riser (1.25 fF). At EVAL's rise it kicks VOUT down by about 80 mV, where in the schematic the kicks of the two equaliser devices cancel within 1.5 ns; the weak gain inverter needs most of the 50 ns to recover. Removing that one capacitor from the extracted netlist turned a probe 14 mV below the trip to the right decision.
2. VOUT's 25 µm track (the gain inverter's PMOS sits in the other tier) couples into CMP, PMID and VCMP, a Miller path. Removing all of VOUT's extracted capacitors gave the schematic's −3.5 mV dynamic offset back.
3. DLY4, EQ and EQ_B couple into CMP and PMID. DLY4 rises about 10 ns after EVAL in the extracted core (about 3 ns in the schematic), inside the evaluation.

CMP is driven by the fixed, weak compare pair, so a kick costs the same whatever CMP's own capacitance: across seven trial layouts, sub-femtofarad changes moved the extracted dynamic offset at ss_cold_rhigh, 125 °C between −44.5 and +0.5 mV. A guard of two riser slots beside each sensitive riser (1.5 µm) cut the EQ–VOUT capacitance to 0.39 fF and gave 1.0195 and 1.1180 V there (dynamic offset −4.5 and +0.5 mV; schematic 1.0201 and 1.1132 V), but +6.5 and +7.5 mV at ff_hot_rlow, −40 °C (1.1562 and 1.2806 V, against 1.1490 and 1.2720 V on the schematic), over the ±5 mV budget; it was not taken, because it balances one corner's couplings against another's rather than removing them (design failure 33). `signoff sim signoff/maytrip.toml trip --corner C --samples 0 --at temp=T -j 1`, extracted and with `--schematic`, one run a point. The fix left open then was structural (taken in the next section): a short VOUT with a ground shield between the clock lines (DLY4, EQ, EQ_B) and CMP, PMID and VOUT, the equaliser released from the delayed EVAL, and a latch input threshold nearer the gain inverter's (VOUT starts about 110 mV below it at ss_cold_rhigh, 125 °C).

The trip rows stay in signoff/pending with the three attempts and their best figure: the extracted core of the second cut, which is the drawn one.

## Fourth attempt at the trip window

`make sizing-search` (scripts/trip_sizing_search.py, committed) reruns the static search of the second and third attempts as a differential evolution over static decks of the schematic at the five corners, −40, 27 and 125 °C and both settings, with two new freedoms: rppd source degeneration of the compare NMOS and a compare PMOS sized down towards weak inversion. It holds every device at or above the kit's minimum W and L, the mismatch estimate at 8 mV and the supply current row under 10 µA. Of 1,500 candidates, three pass the adoption rule (all 30 points inside both windows with at least 5 mV to each edge), all variations of one sizing: 17 rppd segments (about 30 kΩ) under a shorter 0.49/0.97 µm compare NMOS, long sg13_hv and sg13_lv PMOS halves, five diode fingers of 7.8/7.38 µm and a 90-segment string, predicted at 1.0412 to 1.1588 V and 1.1415 to 1.2579 V with S 0.20 and 0.19 at tt against 0.13 and 0.10.

The degeneration is what raises S. The compare NMOS's current is set by its 30 kΩ more than by its own gate overdrive, so its share of the switching point's movement against VCMP falls, and the switching point follows the rail about twice as fast relative to the detect node; every term of the spread (the rppd corner, the temperature slope, the process residue and the mismatch) is divided by S. The NMOS's weight on the trip falls from −6.4 to −3.6 mV per mV of threshold and the diode's from +7.3 to +4.5.

The drawn sizing keeps the search's compare NMOS, degeneration and diode finger, with four diode fingers instead of five (two per common-centroid half; the finger width moves the threshold, so four wider fingers would not do, design failure 67), both compare PMOS halves at half the search's W and L (the search's long PMOS made the flag a strobe late, design failure 66), and the string and tap re-centred for those: 90 segments of 15.58 µm and a tap of two 13.94 µm segments. Its static prediction is 1.0484 to 1.1517 V and 1.1422 to 1.2587 V (`python3 scripts/trip_sizing_search.py candidate-zero`). On the extracted core, `signoff sim signoff/maytrip.toml trip -j 8` gives 1.0495 to 1.1538 V and 1.1425 to 1.2612 V, all 30 points inside both windows, at least 8.8 mV from the nearest edge, with a trip sigma of 4.86 and 5.11 mV at tt and no wrong flag; the schematic gives 1.0482 to 1.1532 V and 1.1430 to 1.2603 V. The record is doc/trip-attempts/fourth-attempt.md.

## Extraction shift removed

The compare was redrawn (layout/detector_core.py, placement and routing only) so that the clock lines no longer reach the slow nodes: the delay chain, NOR and EQ inverter sit alone in the bottom tier; the gain stage and the equaliser sit in the tier above, so VOUT lives in one short channel and only EQ and EQ_B cross the substrate bar; the compare arrays and both PMOS halves stand above, where no clock net goes. Clock risers keep 1.5 µm from the wiring of CMP, VCMP, PMID and VOUT, a VSS track runs between clock and sensitive tracks where a channel holds both, and each equaliser device's VOUT column joins the gain device's on Metal1. Coupling read from the compare's extraction, before and after: EQ–VOUT 1.251 to 0.007 fF, CMP–VOUT 1.501 to 0.358 fF, PMID–VOUT 0.956 to 0 fF, EQ–PMID 0.947 to 0 fF, CMP–DLY4 0.156 to 0 fF; VOUT's wiring 7.15 to 0.88 fF in all. The core became 79.9 µm × 88.6 µm (was 86.1 µm × 88.6 µm).

That left −4.6 and −3.2 mV of shift at ss_cold_rhigh and 125 °C (dynamic offset −8.5 and −7.5 mV). Edited copies of the extracted netlist showed the rest to be plain wiring load on the slow CMP and VOUT nodes and inside the latch, turned into offset because VOUT started about 110 mV below the latch's input threshold there; removing all clock-line capacitors to CMP changed nothing. The latch's input NMOS MN1 went from 0.3 to 0.9 µm, which puts the latch threshold within 21 mV of the gain inverter's output at the start of evaluation at every corner (58 to 106 mV above it before; DC sweeps of the latch input stage against the self-biased gain inverter).

Trip bench, extracted against schematic, one run a point (`signoff sim signoff/maytrip.toml trip --corner C --samples 0 --at temp=T --at range_sel=R -j 1`, with and without `--schematic`):

| Point | Schematic trip (V), dynamic offset (mV) | Extracted trip (V), dynamic offset (mV) | Shift (mV) |
|---|---|---|---|
| ss_cold_rhigh 125 °C, 1.10 V | 1.02313, −0.5 | 1.02148, −2.5 | −1.65 |
| ss_cold_rhigh 125 °C, 1.20 V | 1.11615, −0.5 | 1.11599, −1.5 | −0.16 |
| ff_hot_rlow −40 °C, 1.10 V | 1.14902, −0.5 | 1.14919, −0.5 | +0.17 |
| ff_hot_rlow −40 °C, 1.20 V | 1.27299, +0.5 | 1.27364, +0.5 | +0.65 |
| tt 27 °C, 1.10 V | 1.10418, −0.5 | 1.10359, −1.5 | −0.59 |
| tt 27 °C, 1.20 V | 1.20500, −0.5 | 1.20560, −0.5 | +0.60 |
| ff_hot_rhigh 125 °C, 1.10 V | 1.03983, −0.5 | 1.03931, −1.5 | −0.52 |
| ff_hot_rhigh 125 °C, 1.20 V | 1.16822, −0.5 | 1.16917, −0.5 | +0.95 |

flag_errors is 0 in every run; the bench brackets the trip to 1 mV, so differences under 1 mV are within its resolution. On the whole table, the CI run of this version (extracted, 1508 s) against one `signoff sim signoff/maytrip.toml trip --schematic --samples 0 -j 4` run of the same 30 points puts the extracted trip within −1.65 to +1.80 mV of the schematic's (largest at ff_hot_rlow, 27 °C, 1.20 V setting) and the extracted dynamic offset at −2.5 to +0.5 mV (schematic −0.5 to +0.5 mV), inside the 2 mV and ±5 mV budgets; every extracted search took 5 probes. The wider input stage draws current at the start of each evaluation: the current bench at tt gives 5.21 µA against 4.73 µA with the old latch on the new compare layout (extracted). The latch bench at ss_cold_rlow (`signoff sim benches/crossings.toml cell_latch`) still captures 8 of 8, with a delay of 1.485 ns against 1.470 ns. The 1.20 V trip at ff_hot_rlow and −40 °C rose by 2 mV to 1.2736 V, further over its 1.27 V limit, because the small negative dynamic offset that had pulled it down is gone; its static point is already 1.2731 V. 

## Sequencer bench and reset test

`make seqbench` (and the command bench seqbench in signoff/maytrip.toml) compiles and runs two Icarus benches and prints `failures = N`, their sum; it exits non-zero when a compilation or a run fails, or a run ends without its count. `make seqbench MODEL_DIR=DIR` runs the bench around another model of the same interface.

benches/seq_bench.sv runs rtl/maytrip_seq.sv around the real-number model of the detector, placing its rail levels 45 mV outside the model's own trips (TRIP_1V10 and TRIP_1V20) and at their midpoint, where only the 1.20 V setting sees a sag. A reference of the architecture's sequencing rules (Sequencer and Timing sections) sees only STROBE, RST_N, RANGE_SEL and FLAG and predicts EN, EVAL, RSEL and BOOST_EN, which are compared every nanosecond from the first reset on; each mismatch counts once until it clears. It also compares each decision of the model with the rail where the rail is more than 10 mV from the trip. Directed steps cover the reset released mid-strobe, EN one strobe before the first EVAL, the samples discarded after reset and at range changes (including discarded samples that would have raised or released BOOST_EN), the rise after two valid high samples, the release at the first valid low sample, the boost kept across range changes in both directions, STROBE stopped high and low with the boost on, asynchronous reset during an evaluation, and the system bench's rail profile; 6000 random periods (fixed seed) follow. The bench fails when any of these was not met at least once. Three points where the architecture leaves a choice are fixed in the reference: the reset releases on the second STROBE rise after RST_N rises (a two-stage synchroniser), so EN rises on the third; RSEL is judged from EN's rise on, and only for being known before; and an EVAL pulse already running when reset asserts runs to STROBE's fall, since EVAL is never a runt.

benches/seq_reset.sv drives two sequencers, one whose STROBE starts low and one whose STROBE starts high, with unknown RST_N and RANGE_SEL at power-up, RANGE_SEL unknown while reset is held, and a FLAG that is unknown from each reset until the first evaluation after it. It fails on any x or z output 0.5 ns after every STROBE edge and every reset assertion, through 46 resets of every length and phase, several with the boost on. It made 3576 checks with no failure (`make seqbench`).

Every mutation tried on a copy of the RTL was caught by the bench: the range-change sample counted (75 failures), BOOST_EN after one high sample (547), a one-stage reset synchroniser (166), the first sample after reset counted (23; 136 in the reset test), a release one sample late (401), a range change that clears the boost (197), BOOST_EN without reset (40; 33), RSEL without reset (1; 21), EVAL as a plain AND of STROBE and EN (105), RSEL registered only once EN is high (37). These counts come from a stand-in model with trips of 1.103 and 1.197 V. The planted fault tests/faults/seq_range_sample_late.patch discards the sample one rise late; the bench reports 171 BOOST_EN errors with it.

The kit's clock-gate cell has no reset. If STROBE is high at power-up, its latch holds a level of no meaning until STROBE's first low phase, so EVAL may be high until STROBE falls, while EN and BOOST_EN are low; that evaluation's flag is discarded. The reset test judges EVAL from STROBE's first low phase on; the datasheet is to state the behaviour.

## Sequencer flow

`bash flow/seq_flow.sh` (also `make seqflow`) places and routes rtl/maytrip_seq.sv on the kit's sg13g2_stdcell with the stock OpenROAD flow in $FLOW_HOME, working under build/seqflow, and then times the routed layout itself. The flow reads flow/config.mk and flow/maytrip_seq.sdc:

- CORNERS = slow fast, with the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty, so that every repair sees both; HOLD_SLACK_MARGIN = 0.1 ns.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, because the Liberty fanout limit of 8 binds the tree too; tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 (flow/make_tracks.tcl), a global-route layer adjustment of 0.3 (flow/fastroute.tcl), and fill without decap cells.
- The clock gate eval_gate (sg13g2_lgcp_1, which the platform lists as dont-use) is dont-touch from the floorplan on, lifted only while the grid connects supplies and while the tree builder rewires its clock pin (entries 36 and 37 below). The script fails unless the routed netlist still holds it as that cell.
- Two threads (NUM_CORES = 2); synthesis through read_slang.

The constraints: STROBE at 100 ns, 50 % duty, with 0.2 ns setup and 0.05 ns hold uncertainty; 5 % derates early and late on every cell and net; each input driven by sg13g2_buf_4. FLAG counts from STROBE's fall, at most 12 ns (its 10 ns of settling after EVAL's fall, plus 2 ns for the tree, the gate and the wire) and at least 0.5 ns. RANGE_SEL comes from host logic on STROBE, 0.1 to 20 ns after its rise. RST_N is asynchronous: its path to the synchroniser's clears is bounded at 10 ns and has no hold check. EN, RSEL and BOOST_EN must settle within 10 ns of STROBE's rise (output delay 90 ns), and EVAL, a clock with no register behind it, within 2 ns of STROBE at either edge (set_max_delay), the 2 ns that FLAG's input delay assumes. The loads are the analog core's gates plus about 5 fF of wire: 15 fF on EVAL, 10 fF on EN, RSEL and BOOST_EN.

After the flow, flow/seq_extract.tcl extracts the routed layout with the platform's OpenRCX rules, scaled by 1.11 for the slow corner and 0.89 for the fast one (resistance and both capacitances), and flow/seq_sta.tcl times it in OpenSTA with one corner's Liberty loaded, clocks propagated and the derate set again. flow/seq_report.py prints the worst setup and hold slack over both corners and the detailed router's violation count; it fails on a missing or unfinished timing log, a slack that is not a number, looks like seconds or means that nothing was timed, a driver without parasitics that drives something, a missing router log or violation report, or a report whose entries differ from the router's last count. `make test` checks it on the cases under tests/cases/ without running the flow.

Figures from the routed and extracted layout, `signoff sim signoff/maytrip.toml seqflow --out build/sf` (and again from `make seqflow`, identical):

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| Setup slack (ns) | 1.529 (STROBE to EVAL, 0.47 ns against 2 ns) | 1.804 | 1.529 |
| Hold slack (ns) | 0.364 (removal at the range and debounce flops) | 0.119 (EN to the clock gate's GATE) | 0.119 |
| Routing violations | | | 0 |

The flow's own last report, with both corners in one session and its own extraction, gave 1.535 ns and 0.116 ns, within 6 ps of these. The outputs EN, RSEL and BOOST_EN arrive 0.86 ns after STROBE's rise at the slow corner and keep 8.9 ns of their 10 ns. The layout holds 33 cells: 7 flip-flops, the clock gate, 6 tree buffers, 3 input and 3 output buffers, 3 hold delay cells, 8 logic cells and 2 ties, on a core of 3456 µm² (about 59 µm square, 18 % used) inside a 96.2 µm square die; the core is this large because the platform's TopMetal2 stripe needs a core over 54 µm wide. doc/maytrip_seq.png (`make seqflow-png`) shows it.

## Model over corners and temperature

The real-number model carries every locked corner and takes the die temperature as an input. The model bench (scripts/model_bench.py) runs the detect, compare and offset block benches at −40, 27 and 125 °C, the trip rows' temperatures, by rewriting the corner header's `.temp` line into a header of its own. At each temperature the detect node and the switching point are fitted as lines within 30 mV of that temperature's trip, and scripts/model_params.py then passes a quadratic in (T − 27 °C) through the three values of each coefficient. The offset runs hold the rail at the setting's nominal trip (1.10 or 1.20 V), a level fixed for every corner, and move VCMP off its own level by a small current through 100 kΩ to find the flag's change, so the offsets are not measured at the rail that the model rows judge; the current moves VCMP by about a tenth of its source's change and leaves the detect node's own impedance in place for the compare's kickback. Every block bench instantiates the whole core (failure 81). They run at 27 °C alone, and the model holds their values over temperature: the dynamic and latch offsets together are 0.07 to 0.14 mV at the compare input at every corner and temperature (first runs of this bench, which measured them at all three), worth at most 0.6 mV of trip between temperatures.

The bench then compares the model's Icarus search with benches/trip.spice's own search on the same cells at −40, 27 and 125 °C (rows model_1v10 and model_1v20) and at 0 and 85 °C, where the fit has no point (own row model_heldout). `make model-package` runs it at the five corners and writes the committed package.

A first fit with plain quadratics put the held-out trip 12.5 to 16.1 mV high at 85 °C at ff_hot_rlow and ff_hot_rhigh (design failure 57). Block runs at all five temperatures, made outside CI for the purpose (`MODEL_CHARACTERISE_ONLY=1 MODEL_TEMPERATURES=-40,0,27,85,125`, one `signoff sim ... model` run a corner), showed where: the switching point follows a quadratic in temperature within 0.05 mV at every corner, while the detect node missed it by up to 1.3 mV at 85 °C at the fast corners. The diode there runs in weak inversion at a Vdet of only 80 to 90 mV at 125 °C, some 2.5 thermal voltages, where the drain factor (1 − exp(−Vdet/UT)) of its current lifts Vdet by about 3 mV; that bend sets in between 85 and 125 °C and no quadratic through −40, 27 and 125 °C follows it. The model now adds the term −n·UT·ln(1 − exp(−Vdet/UT)) to the detect line, with the slope factor n read from the diode's own 27 °C sweep (dVdet/dln I = b·(VDD − Vdet)/(1 − b), 1.45 to 1.52 over the corners), and the line is fitted to Vdet less the term. On the same five-temperature tables this brought the held-out error at the fast corners down to 4.0 to 5.0 mV.

## Diode and compare NMOS as one group

The trip moves about +7.8 mV per mV of the diode's threshold and −6.5 mV per mV of the compare NMOS's, so any gradient between their sites goes straight into it, and the kit's mismatch model has no gradient term that the sigma rows could show. The first drawn core put the two arrays' centroids about 57 µm apart (design review, "Review of the drawn core, the model and the logic", U4). layout/detector_core.py now draws one written-out floorplan, with the search over cell forms removed: the compare cell is mirrored so that its four 6-finger NMOS arrays sit at its bottom; the detect cell draws its four diode fingers as two halves of two fingers, each between two dummies in one diffusion, on either side of the compare cell at the height of the compare fingers' centroid, with each half's VDET brought down to a Metal3 bridge along the core's bottom that joins the string's VDET track. Read back from the drawn GDS by `make layout`, the diode's gate area (98.79 µm²) and the compare NMOS's (33.50 µm²) have their centroids at the same point, (80.750, 21.235) µm, 0.00 µm apart. The compare's two PMOS arrays gained a dummy finger at each end. The core grew from 79.9 µm × 88.6 µm to 122.9 µm × 82.8 µm. On the redrawn core, `signoff sim signoff/maytrip.toml trip --samples 0` (extracted) lies within −1.48 to +1.71 mV of the schematic's trip at all 30 points, with dynamic offsets of −1.5 to +1.5 mV and no wrong flag; the couplings of the extraction shift stay removed (EQ to VOUT 0.007 fF, CMP to VOUT 0.36 fF in the tt extraction). Wiring load rose on PMID (7.3 to 14.2 fF, the sg13_hv dummies' gates and stubs), VCMP (41.5 to 47.8 fF) and VDET (19.3 to 31.5 fF, the bridge).

With the fourth attempt's sizing the group is drawn again by the same script: four diode fingers of 7.8/7.38 µm in two halves of two (230.26 µm² of gate) and 24 compare NMOS fingers of 0.49/0.97 µm in four arrays (11.41 µm²), centroids 0.00 µm apart, read from the GDS by `make layout`. The compare is no longer mirrored: its tiers run from the arrays at the bottom, above the degeneration resistor, to the clock logic at the top. The detect string is folded in four rows of odd segment counts (an even total needs an even count of rows), and the tap, longer than a row is tall, is one rppd of two segments, flipped so that its two heads stand level with the string's last head. The cells were placed 1 µm apart in a core of 153.0 µm × 97.5 µm, with no wiring between them (failure 80).

## Core wiring

The core's top cell, detector, wires its four cells and carries the six pins of spice/detector.spice, and signoff/detector_core.toml compares it with that netlist and extracts it whole. Each port that the core joins leaves its cell at the ring: a riser on up on Metal5, or a track on along its channel on Metal3, which the channel's packing then keeps clear to that side (EXITS in layout/detector_core.py). The top cell joins the exits: VDET and TAP_HI on Metal3 from the detect body's channel to the range switch's risers, VCMP from the range switch into the compare's last PMOS gate channel below the gain tier, and VOUT from the gain tier's channel to the latch, which stands mirrored above diode half B with its top 1.5 µm below that track, so that VOUT's riser faces the compare and no clock riser lies between them. EVAL runs on Metal4 above the cells from the compare's clock tier to the latch, beside the VDD bus, and EN, RSEL and FLAG leave at the top edge on Metal5; VSS is the cells' rings, joined to the bridge and the diode halves' rings by Metal1 straps. The core is 153.0 µm × 101.6 µm.

Read from the whole core's extraction (`signoff extract signoff/maytrip.toml detector`), no capacitance joins VCMP, VDET or TAP_HI to EVAL or to any clock net of the compare or latch. The inter-cell wiring adds 38 fF to the core's 518 fF of wiring within the cells: VOUT carries 5.7 fF against 2.8 fF in the two cells alone, TAP_HI 13.0 against 3.0 fF, VDET 62.3 against 52.2 fF and VCMP 38.8 against 36.8 fF. VOUT's track crosses the compare's CMP riser on its way out of the gain tier, so CMP to VOUT rose from 0.35 to 0.50 fF, and FLAG's riser, 3 µm from VOUT's, gives them 0.10 fF (failure 82).

In the CI run of a47daad the trip rows on the whole core's extraction give 1.0495 to 1.1547 V and 1.1425 to 1.2623 V, within −0.69 to +2.87 mV of the schematic's trip at the 30 points (the four cells joined by ideal wires gave −0.60 to +2.00 mV), with dynamic offsets of −0.5 to +2.5 mV and no wrong flag. The four points more than 2 mV above the schematic lie at ss_cold, the largest at ss_cold_rhigh, 125 °C, 1.20 V setting; a copy of that run's extracted netlist without VOUT's capacitors trips 1 mV lower there, and one without any capacitor 2 mV lower (1.1559 V, against the schematic's 1.1550 V). The architecture's extraction budget of 2 mV is exceeded there, and this stays listed in signoff/pending. The trip sigma over the 30 mismatch samples fell from 4.86 and 5.11 mV to 3.51 and 3.53 mV. The flat extraction numbers its devices in another order, so each seed draws the devices differently: 100 samples of the static trip at tt (`signoff sim signoff/detector_core.toml core_static --samples 100`) give a sigma of 4.11 mV on the whole core and 4.59 mV on the four cells joined by ideal wires, a difference within the spread of such an estimate.

## Rail step just before an evaluation

The flag row steps the rail 30 mV past the trip, and a sag can come at any phase of the strobe, so the evaluation that starts right after a fast edge must already decide on the new rail. A step with a 1 ns edge that ended 2 ns before EVAL rose was latched one strobe late at 24 of the 30 trip points (the trip bench's fast steps on the extracted core of commit d799342, design failure 83). Transients of that case at tt, 1.10 V setting, step down from 1.1431 to 1.0831 V, showed three states still left from the rail before the step when EVAL rose:

| Node | Before the step | When EVAL rose | With the rail held at 1.0831 V |
|---|---|---|---|
| CMP, equalised | 0.4313 V | 0.4225 V | 0.3767 V |
| PMID | 1.1205 V | 1.0813 V | 1.0659 V |
| VCMP | 0.2046 V | 0.1973 V | 0.2017 V |

While EVAL is low, CMP sits at the gain inverter's threshold plus the compare pair's current into the equaliser, and both move with the rail by about 0.9 times its step. Of CMP's 45 fF only 2.2 fF of wiring went to VDD, 16.5 fF is its wiring over the substrate and most of the rest its devices, so the edge moved it by 13 mV of the 55 mV. Once released, CMP integrates the compare pair's current with a time constant of 155 ns (3.4 MΩ, read from its AC impedance with EVAL high), and the 50 ns evaluation did not undo a start 46 mV off. PMID, held by the thin-oxide PMOS half's channel charge to VCMP, stood 30 mV above its settled level at the edge's end. VCMP was pulled 12 mV down through the compare PMOS gates (the thin-oxide half's 8.4 µm² at 15.4 fF/µm², about 130 fF, against the thick-oxide half's 48 fF) and recovered through the detect node's 20 kΩ and 1.07 pF. The two last states each made the PMOS stronger and pushed CMP further the old way.

Trials on copies of the extracted netlist, run outside the project with the bench's steps and also with 1 ns edges ending 0.5 and 0 ns before EVAL's rise, a 0.2 ns edge ending 0.1 ns before it, and 3 and 10 ns edges ending 2 ns before it:

| Trial | Points | Result |
|---|---|---|
| 2 pF from VCMP to VSS, or 2 or 5 pF on each of VDET and TAP_HI | 30 | wrong flags left at 3 to 17 points in each fast case |
| 1 pF from PMID to VDD, with 2 pF on VCMP | 6 (a) | wrong flags left at ss_cold_rlow |
| both compare PMOS halves at half the fingers and half the length | 30 | trips 11 mV lower, wider spread, wrong flags left at ss_cold |
| the thin-oxide half alone at half the fingers and half the length | 30 | trips within 1 mV, wrong flags left at ss_cold |
| the same with a gain inverter of 1 µm | 6 (b) | trips up to 4 mV higher, wrong flags left at ss_cold_rhigh |
| the same with CMP's and VOUT's wiring capacitance to the substrate moved to VDD | 6 (b) | no wrong flag in any ±30 mV case |
| the same with an 82 fF capacitor from CMP to VDD added | 6 (b) | no wrong flag in any ±30 mV case |

The six points (a) are tt at 27 °C at both settings, ss_cold_rlow at −40 °C and ff_hot_rhigh at 125 °C at the 1.10 V setting, and ss_cold_rhigh and ff_hot_rlow at 125 °C at the 1.20 V setting; the six points (b) are ss_cold_rhigh at −40 and 125 °C, ss_cold_rlow at −40 °C and tt at 27 °C at the 1.10 V setting, and ss_cold_rhigh and ss_cold_rlow at 125 °C at the 1.20 V setting. Adding capacitance from CMP to VDD works only when it outweighs what holds CMP to VSS: 50 fF added, or CMP's wiring capacitance halved, still left wrong flags. The compare now has the thin-oxide half as three fingers of 0.32/2.19 µm (the same W/L as six fingers of 0.32/4.39 µm, a quarter of the gate) and M26, a 2/4 µm sg13_lv PMOS with its gate on CMP and its source, drain and well on VDD, inverted at CMP's level and about 120 fF; 5.2 µm² of it still failed at ss_cold_rhigh, 125 °C. The core is 151.84 µm × 101.93 µm.

On the extracted core of commit 0b58c49, `signoff sim signoff/maytrip.toml trip --samples 0` gives no wrong flag at the 30 points, with trips of 1.0503 to 1.1560 V and 1.1412 to 1.2627 V and dynamic offsets of −1.5 to +4.5 mV, against −0.5 to +2.5 mV before; CMP now integrates more slowly. The 60 mismatch samples at tt give no wrong flag and a trip sigma of 5.38 and 5.42 mV, against 3.51 and 3.53 mV, because the thin-oxide half's threshold spread doubled. The schematic gives no wrong flag and trips of 1.0480 to 1.1534 V and 1.1424 to 1.2617 V. The trials' extra cases (the 0.5 and 0 ns ends, the 0.2 ns edge and the 3 and 10 ns edges) give no wrong flag at the 30 points either.

### Steps from the ends of the rail range

The flag row fixes where a step ends, 30 mV past the trip, and not where it starts, so the rail can come from anywhere in 1.00 to 1.32 V. The trip bench therefore also steps from 1.32 V down and from 1.00 V up, each with a 10 ns edge ending 10 ns and a 1 ns edge ending 2 ns before an EVAL rise; its flag run starts at 1.32 V, and the other start levels are held through one evaluation. On the compare above these steps gave 2 to 4 wrong flags at every one of the 30 points (`signoff sim signoff/maytrip.toml trip --samples 0`, extracted core, commit b591749; design failure 84).

While EVAL is low the equaliser joins CMP and VOUT, so the gain inverter acts as a diode load, and CMP settles at its threshold plus the compare pair's current over the diode's conductance. Far from the trip that current is large, and the 0.15/4 µm gain inverter was weak. At tt, 1.10 V setting, the equalised CMP stood at 0.629 V with the rail at 1.32 V and at 0.293 V with it at 1.00 V, so it moved by 1.05 times the rail's change, where M26 couples only 0.73 of a fast step into CMP. After a step from 1.32 V down to 30 mV below the trip, CMP still stood at 0.461 V when EVAL rose 10 ns after the edge, against 0.389 V settled, and the evaluation's small current did not undo that start.

The gain inverter is now 0.6/4 µm, four times the width at the same length, so that its threshold and the static trip stay where they were. The equalised CMP then moves by 0.54 times the rail's change (0.347 V at 1.00 V, 0.521 V at 1.32 V), less than M26's share of a fast step, and it settles within EVAL's low half: 10 ns after the same 10 ns edge it stood at 0.390 V, against 0.394 V settled. These levels and the trials below come from copies of the extracted netlist of commit 6c605a3 with the devices replaced, run outside the project with the bench's eight steps, either inside the trip bench's own search (at 3 or 4 points) or 30 mV about the static trip (at 30). The same static-trip harness also ran on the extracted core of commit 65d955d at eight points (tt at 27 °C, both settings; ss_cold_rhigh at −40 and 125 °C and ff_hot_rhigh at 125 °C, 1.10 V setting; ss_cold_rlow at −40 and 125 °C and ff_hot_rlow at −40 °C, 1.20 V setting), with steps from 1.32 V and from 1.00 V after a hold of about two strobes, on 1 ns edges ending 0.5, 2, 10, 25 and 45 ns before EVAL's rise, 10 ns edges ending 10 and 40 ns before it and a 50 ns edge ending 10 ns before it: no wrong flag in any of the 16 cases at any of the points.

| Trial | Points | Result |
|---|---|---|
| gain inverter 0.15/1 µm | 30, then drawn | no wrong flag; drawn and extracted, trips up to 1.2728 V, over 1.27 V, and dynamic offsets of +1.5 to +10.5 mV; the shorter length moves its threshold and the static trip up by 2 to 4 mV |
| 0.15/2 and 0.3/4 µm | 3 | wrong flags left at tt and at ss_cold_rlow, 125 °C, 1.20 V setting |
| 0.45/4 µm | 4 | a wrong flag left at ss_cold_rlow, 125 °C, 1.20 V setting |
| 0.6/4 µm | 4, then drawn | no wrong flag; drawn and extracted, trips up to 1.2699 V and dynamic offsets up to +8.5 mV |
| 0.6/4 µm, EQ_B's rise slowed by a 0.15 µm PMOS of 2, 4 or 8 µm | 4 | dynamic offsets larger, up to +14.5 mV |
| 0.6/4 µm without M26 | 4 | wrong flags at three points |
| 0.6/4 µm with EQ's extracted capacitance to CMP and VOUT removed | 4 | no wrong flag; dynamic offsets −4.5 to +2.5 mV |

A stronger diode load keeps less of the compare's current in the equalised CMP, so the evaluation starts nearer the gain inverter's threshold and a kick at the equaliser's release counts for more. EQ's riser ran 1.35 µm beside CMP's for 8.8 µm, and with EQ's track in the gain inverter's gate channel it put 0.45 fF on CMP; as EQ fell, CMP dropped 3.4 mV (ss_cold_rlow, 125 °C, 1.20 V setting, rail at the static trip) and the decision went to "sag". The layout now keeps EQ's riser 4.5 µm from CMP's wiring, stands the equaliser's NMOS right of the gain NMOS beside that riser, and puts its gate contact 1.2 µm from the active: EQ to CMP is 0.15 fF in the compare cell's extraction (Magic on the cell alone, outside the project), while CMP to VOUT rose from 0.73 to 1.09 fF. The core is 151.84 µm × 102.08 µm.

On the extracted core of commit 65d955d, `signoff sim signoff/maytrip.toml trip --samples 0` gives no wrong flag at the 30 points with all eight steps, trips of 1.0561 to 1.1521 V and 1.1470 to 1.2659 V (4.1 mV from the 1.27 V edge at ss_cold_rlow, 125 °C) and dynamic offsets of −2.5 to +4.5 mV. The 60 mismatch samples at tt give no wrong flag and a trip sigma of 4.45 and 5.21 mV. The schematic gives no wrong flag, trips of 1.0546 to 1.1519 V and 1.1482 to 1.2629 V and dynamic offsets of +0.5 to +2.5 mV, so the extracted trip lies −2.60 to +3.00 mV from it. The supply current rises by 0.56 to 0.70 µA, since the wider gain inverter conducts more while it is equalised and, near the 1.20 V setting's trip, while it evaluates: the current bench gives 5.76 and 7.32 µA with WL_IN idle and 8.05 and 9.61 µA with it pulsing, at the 1.10 and 1.20 V settings (VDD 1.20 V, tt, extracted core, `signoff sim signoff/maytrip.toml current --corner tt` on 65d955d), 0.39 µA under the 10 µA limit at the 1.20 V setting.

## Boost ratio held under 1.6 V (design review U2)

SAG can stay high at any rail below a corner's own 1.20 V trip, so the boost stage must keep WL and BOOSTED under 1.6 V with the boost firing at the highest such rail. The locked corners' 1.20 V trips now lie at most at 1.2659 V (trip bench on the extracted core of 65d955d), the crossings' at 1.2789 V (fs, 125 °C, typical passives); the boost rows run at 1.31 V as well as 1.08 and 1.27 V. With a ratio constant over the rail, the window is 1.204 (WL's mean at least 1.30 V at 1.08 V) to 1.221 (WL's peak under 1.6 V at 1.31 V), 0.0177 wide. On the bench the binding pair is WL's mean at 1.08 V at ss_cold, where the drivers are slowest and cap_cmim is low, against WL's peak at 1.31 V at ff_hot, whose cap_cmim is high; the first pulse, a write, peaks up to 11 mV above the read pulses' level at ss.

1. **Cx re-centred on the schematic.** Cx from 10.9 to 11.6 µm square: the schematic boost bench met both ends with about 3 mV each (wl_high 1.3032 V at ss_cold; WL peak 1.5969 V at 1.31 V). On the drawn stage's extraction the spread widened by about 9 mV: 1.2984 V and 1.6005 V, both missed (failure 70).
2. **Cb and Cx at 1.5 times the area, re-centred on the extraction.** Cb 9.3 µm square (131 fF), Cx 14.2 × 16.3 µm (350 fF): the devices' and wiring's share of the node, which misses the cap_cmim corner, weighs less, and the binding pair's difference fell from 0.0195 to 0.0140 in ratio. `signoff sim signoff/maytrip.toml boost` on the extraction: wl_high 1.3027 to 1.3157 V at 1.08 V, WL's peak at most 1.5985 V and BOOSTED's 1.5982 V at 1.31 V (ff_hot), 1.549 to 1.550 V at 1.27 V; every row met, with 2.7 mV at the floor and 1.5 mV at the ceiling. But the whole-circuit bench, which counts a pulse as boosted only at 1.20 times its rail, found one boosted pulse short at ss_cold_rlow and ss_cold_rhigh (failure 79): at ss the ratio falls with the rail, to 1.1975 at 1.00 V.
3. **Ratio raised for the whole-circuit bench's floor.** Cx 14.2 × 15.6 µm: the boosted level at ss_cold, 1.00 V, is 1.2008 V on the schematic with the extraction's loads, and the whole-circuit bench finds no wrong pulse at ss_cold; WL's peak at 1.31 V is then 1.6026 to 1.6049 V and BOOSTED's 1.6022 to 1.6031 V at tt and ff_hot, over 1.6 V. The window cannot hold the spread with this stage: the ratio at ss falls by 0.009 from 1.31 to 1.00 V, and the write pulse peaks up to 11 mV above the read pulses at ss. Both 1.31 V rows stay in signoff/pending with the second attempt's figure as the best. The highest 1.20 V trip is 1.2612 V at the locked corners and 1.2789 V at the crossings, where WL stays under 1.6 V up to a rail of 1.306 V.

The rows of signoff/maytrip.toml simulate the stage's schematic with the wire loads of its extraction (`make wlboost-loaded`), not the extraction itself, since with it CI ran over its budget (failure 78); signoff/wlboost.toml signs the drawn stage off alone.

The stage's transistors on the accepted waveform (scripts/soa_peaks.py, a figure of the boost bench) stay within the kit's limits at 1.08 and 1.27 V at every corner. At 1.31 V two or three pairs exceed them by 4 to 17 mV at the second attempt's sizing on the extraction, and four or five by 2 to 35 mV at the third attempt's on the schematic with the extraction's loads (failure 76), listed in signoff/pending. At 1.32 V, the top of the rail range, WL reaches 1.6084 to 1.6106 V: no constant ratio meets both 1.30 V at 1.08 V and 1.6 V at 1.32 V.

`make crossings` now fires the boost bench once more at each crossing with the rail at that crossing's own 1.20 V trip.

The stage is drawn by layout/wlboost.py (`make layout-wlboost`): one standard-cell row of the kit's cells from the kit's GDS, a channel of Metal3 tracks, and a band of device rings and capacitors above it, placed from a written-out floorplan; the seven sg13_hv PMOS on BOOSTED share an n-well tied by its own N+ ring to BOOSTED, apart from the VDD n-wells, inside a P+ ring; BOOSTED's metal keeps 2 µm from WL_IN, PLATE_N and PLATE wherever they run side by side. It is 75.5 µm × 31.5 µm. signoff/wlboost.toml gives it DRC, LVS (113 devices, the kit's standard cells flattened and compared), extraction, one row on the stage alone and a planted layout fault; signoff/maytrip.toml gives its extraction's wire loads to the schematic that the boost, current, system and model rows simulate.

## Design failures

Each entry gives what failed, its cause and the fix.

1. **Equal diode and compare NMOS.** A static sweep of equal sg13_lv devices put the 1.10 V trip 130 mV higher at ss than at tt. Cause: both thresholds shift together, and the small slope difference S multiplies the residue by three or four. Fix: the narrow compare NMOS and wide diode described above.
2. **A large tap fraction spreads the trip.** With the tap at 6 % of the string, the 1.20 V trip spread over 170 to 250 mV across corners. Cause: the tap adds k·(VDD − VDET) to VCMP, which steepens VCMP and shrinks S. Fix: a tap of one segment in 42 (about 2.4 %), just enough to move the trip by 100 mV.
3. **Trip below the window at ss and 125 °C.** With 150 kΩ the 1.10 V trip was 1.028 V and the 1.20 V trip 1.128 V at the ss_cold corner's process and rppd at 125 °C, 2 mV under both windows. Cause: the trip still falls by 40 to 60 mV from −40 to 125 °C at ss, and the nominal sat 20 mV low in the 140 mV window. Fix: the string shortened to 140 kΩ (12 µm segments), which centres both windows.
4. **Trip mismatch.** 48.7 and 57.2 mV sigma (first attempt, still open). Cause: the 0.15 µm × 0.5 µm compare NMOS has 3.9 mV·µm/√(WL) = 14 mV of threshold sigma and a 4 nm width sigma that the narrow-width term turns into more threshold (0.9 mV, from `make mismatch`), and S multiplies both. Planned fix: the same narrow fingers as separate instances at a longer length, so that area grows about twenty times while W/L and the narrow-width shift stay.
5. **Trip search stalled with "Timestep too small".** A few percent of the trip runs (2 of 60 mismatch runs in one trial, 1 of 78 trip runs in the first CI run) stopped a few nanoseconds after an EVAL rise, with ngspice naming the rail node. In each, VOUT was crossing the latch's input threshold slowly, at a rail within a millivolt of the trip, which suggests (not shown) that a 0.5 ns step carried the transparent latch across its switching point in one step. Tighter absolute tolerances (abstol = 1e-11, vntol = 1e-5, gmin = 1e-11) and 1 pF of local decoupling on the bench rail cured the runs tried but not the next one, and trapezoidal integration still failed 2 of 78. Fix: the probes' largest time step is limited to 0.2 ns. With it, 0 of 78 trip runs (three corners, three temperatures, 60 mismatch samples) failed, against 1 of 78 without it, and the figures were unchanged to 0.1 mV. One search then takes about 13 s of CPU at tt.
6. **Control-language traps in the benches.** A loop variable named `temp` set the simulator's temperature option; `>` inside an expression redirected output to a file; `destroy all` removed the search's vectors. Fix: a loop variable named `celsius`, the operators `gt` and `lt`, and the search state kept in shell variables.
7. **Latch resolution at ss, −40 °C, 1.00 V.** A balanced input took 6.2 ns to resolve with minimum widths. Cause: every device of the capture loop is below threshold near mid-rail. Fix: the loop doubled in width and the hold stage fed from the complementary node, giving 3.7 to 4.6 ns against the 10 ns allowed.
8. **Latch kickback onto VOUT.** About 30 to 60 mV peak to peak on the high-impedance VOUT at each EVAL edge. Resizing the clock devices did not reduce it. It moves the decision by less than 1 mV at VOUT (latch design bench at three corners), so it is accepted.
9. **Wordline overshoot at the end of a pulse.** The wordline peaked at 1.45 V on a 1.38 V plateau. Cause: WL floated for one delay stage between driver off and pull-down on. Fix: the pull-down is driven from the same delay tap, inverted, so it turns on as the driver turns off.
10. **No operating point for the boost stage at ss, −40 °C.** Cause: ngspice's first Newton step took the kit cells' models to NaN. Fix: `.options noopiter` in the boost bench, so it starts with gmin stepping.
11. **Precharge gate too slow at ss, −40 °C.** The precharge gate had reached only 0.32 V when the plate began to rise. Cause: the sg13_hv PMOS that pulls it up has about 1 V of gate drive. Fix: one more delay stage between precharge off and plate rise.
12. **Unboosted pulses drawing charge from the boosted node.** WL's charge would pull the boosted node 0.29·VDD below VDD, at the 0.3 V forward-bias limit of the tied wells. Fix: a second driver PMOS from VDD straight to WL for unboosted pulses.
13. **Unknown EVAL at the start of co-simulation.** With RST_N held low from time zero, EVAL was unknown for the first STROBE high phase. Cause: d_cosim sets its inputs before Icarus's processes wait on them, so a reset held low from time zero is never seen as an edge. Fix: every deck drives RST_N low with a falling edge after time zero.
14. **The machine names another kit in PDK.** The environment sets PDK to a kit that this design does not use, so the Makefile's default was overridden and the xschem rule failed. Fix: the Makefile fixes PDK to ihp-sg13g2.
15. **Boost stress above the gate limit (open).** boost.wl_stress_v was 1.70 V at VDD 1.32 V with a 1.275 ratio; the kit's limit is 1.6 V on every terminal pair, not 1.65 V (design review T3). The ratio is now near 1.23 (entries 22 and 28), which brings the peak at 1.27 V under 1.6 V, but a boost that fires at 1.32 V still reached 1.640 to 1.650 V. Third attempt: Cb and Cx doubled with the interlocked pull-down (entries 43 to 46) cut the ratio's spread over the corners from 0.030 to 0.013 and brought the 1.32 V peak to 1.628 to 1.632 V (boost bench, five corners, schematic). No linear ratio can meet both ends: the 1.30 V floor at 1.08 V and 1.6 V at 1.32 V leave a ratio window of 1.204 to 1.212, 0.0084 wide, while the boosted level's ratio spans 1.2227 (ss_cold, 1.08 V) to 1.2358 (ff, 1.32 V peak), 1.6 times that window; what remains is the cap_cmim corner acting on Cp + Cw, which do not follow it. It stays listed in signoff/pending, and the datasheet's rail-slew condition bounds it.
16. **Device bench found no threshold for long narrow NMOS at ff, 125 °C.** With the gate swept from 0 V, the narrow sg13_lv NMOS at L = 2, 5 and 10 µm already passed 100 nA × W/L at 0 V, the measure failed, and the row would have carried the previous row's value. Cause: the narrow-width shift, the ff corner and 125 °C together put its constant-current threshold just below 0 V. Fix: the sweep starts 0.4 V beyond off, each measure starts from a 99 V placeholder that the table script rejects, and `make devices` still fails on any error in the log.
17. **Trip weights quantised in the sensitivity run.** The first `make sigma-budget` printed each shifted trip with `echo`, which keeps six digits, so every trip was rounded to 10 µV and the weights of the small devices were lost in the rounding; the log's own `meas` lines also began with the same word as the results and were read as garbled results. Fix: each trip is printed in µV from a printed reference, the known-answer deck compares altered and untouched copies within one operating point, and every result line starts with `result`.
18. **Dynamic offset of 20 to 62 mV in the second cut's first form.** With the compare pair's header and footer switched by EVAL, the trip bench's clocked trip lay 29.5 mV (1.10 V setting) and 50.5 mV (1.20 V setting) above the static trip at tt, 27 °C, growing with temperature. Cause: at each EVAL rise the compare's sources and internal node swing, and the 24 large compare gates couple that into VCMP, which rose by about 10 mV and was still 4 mV high at the decision (a transient at the static trip at tt); S of about 0.12 turns 4 mV into 30 mV of trip. Fix: the header, the footer and the EVAL inverter that drove them are removed, so the compare pair stays biased while the detector is enabled (with EN low, VCMP is at ground and the compare draws nothing), and only its output is equalised while EVAL is low. The dynamic offset is now −0.5 to −3.5 mV at every corner and temperature.
19. **Splitting the diode into four fingers moved the trip by +230 mV.** The sizing search had used one 13.8 µm wide diode; four separate fingers of 3.45 µm, the same total width, put the tt trip at 1.335 V instead of 1.103 V, and one device with ng = 4 did the same. Cause: the kit's threshold depends on the finger width well above the narrow-width range, and 1/S multiplies the difference. Fix: the search was rerun with the four fingers that are drawn (7.67 µm each); every later sizing step used the drawn finger geometry.
20. **sg13_hv PMOS below its drawable width.** The search moved the hv compare PMOS to 0.2 µm fingers, which the model wrapper accepts (its wmin is 0.15 µm) but the kit's PCell refuses (pmosHV_minW is 0.30 µm). Fix: the search bounds the hv width at 0.30 µm; the drawn fingers are 0.33 µm.
21. **Trip window missed at ss (open, second attempt).** The second cut's 1.10 V trip spans 1.020 to 1.184 V and its 1.20 V trip 1.113 to 1.280 V over the five corners and three temperatures, against windows of 140 mV. Cause: the rppd corner, the steeper temperature slope at ss and the process residue add up to about 165 mV (see the second cut's section). Not fixed; listed in signoff/pending with both attempts' figures.
22. **Boost ratio of 1.275 over the gate limit at 1.27 V (design review T3).** Fix: a cap_cmim from the boosted node to VSS, so that Cp follows the cap_cmim corner, and a ratio near 1.23; first a 4 × 4 µm one (24 fF) with the old order, wl_high 1.317 to 1.332 V and wl_peak 1.572 to 1.588 V at the five corners (`signoff sim … boost`, schematic), then the sizes of entry 28 with the new order.
23. **System bench too slow for CI.** One run took 20 to 42 CPU minutes. Cause: about 80 % went on wordline pulses, about 17 s of CPU each at ss_cold, and ngspice sets trtol to 1 in any deck with XSPICE devices, which doubled every run. Fix: wordline, precharge, write and data traffic only in seven windows (35 pulses in place of 98), each starting on an even strobe so that every read follows its write, and `set xtrtol=7` to restore the usual trtol. One run now takes 8.6 to 11.2 CPU minutes.
24. **System bench with a 2 ns largest time step.** "Timestep too small" at ss_cold_rhigh inside a detector evaluation, in two runs; the cause is likely that of entry 5 but was not shown. Fix: the 0.5 ns step is kept; the time came back from trtol instead. A reltol of 1e-3 halved a 1 µs probe but was not adopted.
25. **No operating point for the system bench at ss_cold with the new boost stage.** Cause: the plain Newton start, as in entry 10. Fix: `noopiter` in the system deck.
26. **The boosted node exceeded the sg13_hv junction limit.** The boost bench's boosted node peaked at 1.66 V at VDD 1.08 V and 1.94 to 1.96 V at 1.27 V before it shared charge with the wordline, above the kit's 1.6 V drain-to-bulk limit of its sg13_hv devices, and the kit's SOA check printed thousands of lines a run for them. Cause: the plate rose while WL was still low. Fix: on a boosted pulse the direct driver first takes WL to VDD (D2), the boost driver joins BOOSTED to WL (D3), the direct drive ends (D4), the precharge turns off (D5) and only then the plate rises (D6), so BOOSTED and WL rise together; the node now stays within 5 to 16 mV of WL and peaks at 1.570 to 1.585 V at 1.27 V (own row boosted_node_junction_limit). Still open: at 1.27 V the SOA check flags M3's drain junction (up to 1.698 V at ff_hot_rhigh), because DRIVER_GATE undershoots VSS by 0.12 to 0.17 V at the end of a pulse; a larger M10 barely moved it, and a smaller M4 cut the undershoot to 0.118 V only.
27. **Wordline stage energy with WL_IN pulsing (design review T4).** The stage took 449 fJ for a plain pulse, 260 fJ of it in the delay chain, so the current with WL_IN pulsing every strobe was 10.90 µA. Fix: delay stages 3 to 6 run only for boosted pulses; a plain pulse costs 227 fJ and the current with WL_IN pulsing is 9.05 µA at tt with the first-cut detector.
28. **The new boost order first left WL at 1.0 V.** A ratio of only 1.16, with WL and BOOSTED starting 0.05 to 0.08 V below VDD. Cause: the 4 µm sg13_hv PMOS drivers are weak near zero Vds (about 12 kΩ), and the gate drivers draw on BOOSTED as they swing. Fix: direct driver and precharge at 8 µm, the boost driver joining only from D3, direct drive, precharge and plate staggered one stage each, and Cb re-set (5.4 µm square, with 6 µm square from BOOSTED to VSS) for a ratio near 1.23: wl_high 1.316 to 1.338 V and wl_peak 1.578 to 1.589 V at the five corners.
29. **A pull-down delayed one stage after driver-off, to stop the DRIVER_GATE undershoot.** WL floated up to 1.407 V, 0.12 V above BOOSTED. Cause: DRIVER_GATE rising couples into the floating WL through M8. Fix: reverted; the pull-down still followed D2 inverted, until the interlock of entry 43.
30. **Segment-width run blind to its own change once the core was drawn.** `make rppd-width` pointed a copy of the configuration at a detect netlist with every rppd w scaled, but with detect's layout key set the trip bench simulated the extracted layout, so the narrow and wide runs would have repeated the drawn one. Fix: scripts/rppd_width.py runs `signoff sim` with `--schematic`, so all three widths use the schematic netlists, and its results say so.
31. **Crossings report named the wrong netlists.** scripts/crossings.py headed its results "schematic netlists", written before the layout keys existed; its runs go through the sign-off configuration and so simulate the drawn cells' extraction. Fix: the heading names the configuration's netlists, extracted where a cell has its layout key.
32. **Sensitivity run could not reach the fingers of an xschem array.** `make sigma-budget` stopped with "no such device" on xdut.xdetect.xm4, because an array instance such as XM4[0] cannot be named inside `alter @dev[param]`. Fix: the script includes copies of the project's netlists in its run folder with XM4[0] renamed XM4_0, and alters those names; the table keeps the netlists' own names.
33. **Riser guard for the extraction shift.** Keeping two riser slots clear beside each sensitive riser removed the extracted trip's −26 mV at ss_cold_rhigh, 125 °C but put the dynamic offset at +6.5 and +7.5 mV at ff_hot_rlow, −40 °C. Cause: the clock lines still couple into CMP, PMID and VOUT; the guard only rebalanced the kicks. Not taken; open (third attempt's section).
34. **More trials on the extraction shift, none taken.** PMID marked sensitive as well (−15.5 and −12.5 mV: the risers moved and CMP picked up DLY3 and DLY4 inside the evaluation); a gain inverter of two to six repeated 0.15/4 µm copies, which keeps its threshold (−6.5 to −12.5 mV against −16.5 and −22.5 mV in the two layouts tried, since the copies' gates slow CMP; about 0.3 µA more each); a short VOUT in one tier (VOUT's wiring from 5.5 to 1.9 fF, but DLY4 to CMP rose to 1.4 fF: −32.5 and −33.5 mV); the equaliser released from an inverted DLY4, so the delay chain toggles while CMP and VOUT are held (cures the clock kicks, −22.5 mV left from VOUT's load; the schematic goes from −3.5 to −5.5 mV); a guard of two tracks and 3 µm (−29.5 and −28.5 mV); a four-times EQ driver (no change). Runs on edited copies of the extracted netlist and trial layouts, ss_cold_rhigh at 125 °C.
35. **Power grid refused the sequencer's first floorplan.** PDN-0185: insufficient width (52.92 µm) for the TopMetal2 straps at 15 % utilisation. Cause: the platform's grid puts a TopMetal2 stripe 13.6 µm into the core with 40 µm of strap width, more than a core sized for 30 cells. Fix: CORE_UTILIZATION = 12, a core of about 59 µm.
36. **The kept clock gate lost its supplies.** With eval_gate dont-touch from the floorplan, the grid step printed ODB-0383 (skipped in global connections), which would have left its VDD and VSS open. Fix: the grid step lifts dont-touch before it connects and sets it again after (PRE_PDN_TCL, POST_PDN_TCL).
37. **Tree builder stopped at the clock gate.** ODB-0370: attempt to disconnect term CLK of dont_touch instance eval_gate. Cause: clock tree synthesis rewires the gate's clock pin to a tree buffer. Fix: dont-touch lifted for the tree (PRE_CTS_TCL), the flow's repair after the tree switched off (SKIP_CTS_REPAIR_TIMING = 1), and run in POST_CTS_TCL once the gate is kept again, with detailed placement and a placement check.
38. **Both slacks printed as 0.0000.** The first timing script formatted `sta::worst_slack_cmd`, which returns seconds, with four decimals, so a 9 ns slack read as 0 ns and would still have met a row of at least 0. Fix: `worst_slack` (in ns) printed with %g, and the report script rejects a slack whose size lies between 0 and 1e-6 (a case in `make test`).
39. **Sequencer bench saw no reset held from time zero.** EN, RSEL and BOOST_EN were unknown until the first STROBE rise, and EVAL in the first high phase. Cause: as in entry 13, a level set at time zero makes no edge for the flops' asynchronous reset in Icarus. Fix: both benches assert RST_N with a falling edge after time zero.
40. **Reset test counted known outputs as unknown.** Every check failed with all four outputs at 0 or 1. Cause: Icarus 13's `$isunknown` returns 1 for a fully known vector. Fix: the test takes the reduction XOR of the outputs and compares it with x.
41. **Reset test failed at power-up with STROBE high.** EVAL was unknown 0.5 ns after the reset assertion at 7 ns. Cause: the kit's clock-gate latch had never been open, and it has no reset. Not a fault of the RTL (sequencer bench section); the test judges EVAL from STROBE's first low phase on.
42. **Model bench: the compare's switching point escaped its sweep window at ss_cold_rlow.** The characterisation followed the switching point up the rail in 10 mV steps with a 6 mV sweep centred on a straight extrapolation, and stopped with a failed measure at 0.99 V. Cause: at ss and −40 °C the point rises by 3.9 mV per 10 mV of rail, against about 2 mV at tt, and the first step had no slope to extrapolate from. Fix: each rail level takes a 1.5 mV sweep over 48 mV about the extrapolated point, then a 0.05 mV sweep over 3.2 mV about the crossing that it finds.
43. **DRIVER_GATE undershoot at the end of a boosted pulse (design review A1).** DRIVER_GATE fell to −0.16 V at ff_hot_rhigh, 1.27 V, so the driver-gate PMOS XM3 (bulk on BOOSTED) saw 1.698 to 1.712 V drain to bulk. Cause, from the waveforms: PULL_DOWN and DRIVER_ON both switched from D2 within 20 ps; XM10 pulled WL, and through the still-on XM8 also BOOSTED, down while DRIVER_GATE was held only by the releasing XM4; DRIVER_ON's falling edge coupled through XM3 and XM4, which also conducted together for a moment. Coupling through XM8 alone left −0.107 V. Fix: an sg13_hv NMOS XM13 in series above XM10 with its gate on DRIVER_GATE, so WL falls only once the driver is off, and XM4 gated by D3 with its source on PULL_DOWN, so DRIVER_GATE cannot go below VSS. DRIVER_GATE's minimum is now −0.012 to −0.022 V and XM3 sees at most 1.579 V (boost bench, five corners and ff at −40 °C, schematic).
44. **WL overshoot of 40 mV once the interlock was in.** The 1.27 V peak reached 1.61 V. Cause: DRIVER_GATE now rose fast while WL was held only by XM8 near zero drain-source voltage, so XM8's gate charge went into WL. Fix: a dummy sg13_hv PMOS XM14 with drain and source on WL; gated by DRIVER_ON it cut the bump to 12 mV, gated by D2 (off while WL rises) to about 2 mV at ff; 13 to 16 mV remain at ss_cold, which sets no limit.
45. **wl_high at ss_cold, 1.08 V, fell to 1.294 V with the interlock.** Cause: the interlock's gate load slowed DRIVER_GATE's fall at the start of the pulse, so WL was about 20 mV short of VDD when the plate rose. Fix: XM4 at 2 µm, the interlock at 3 µm and the dummy gated by D2; 1.3205 V.
46. **XM2's drain junction at 1.62 to 1.65 V after the interlock.** Cause: without the overlap current at the pulse's end BOOSTED stays about 0.07 V higher when the precharge returns, and PRECHARGE_OFF_N's rising edge kicked the lightly loaded PRECHARGE_GATE 0.16 V above BOOSTED. Fix: a 10 fF cap_cmim C5 from PRECHARGE_GATE to BOOSTED; the gate now peaks at 1.567 to 1.569 V.
47. **Clock logic and gain stage in one tier.** The tall clock channel kept the equaliser's CMP and VOUT columns side by side: 1.1 fF and a −12.5 mV dynamic offset at ss_cold_rhigh, 125 °C. Fix: a tier for the clock logic alone.
48. **The equaliser's own via stack beside VOUT.** Its CMP stack next to its VOUT column carried about 0.8 fF of CMP–VOUT (regions cut out and extracted with Magic one at a time). Fix: the columns joined on Metal1, with one VOUT stub 1.5 µm from CMP's; 0.95 to 0.375 fF.
49. **Join on the wrong side after mirroring the gain group.** VOUT's stub ended 0.5 µm from CMP's, 0.83 fF. Fix: the stub kept on the far device.
50. **CMP's gate tracks past the equaliser gates.** EQ_B put 0.17 fF and EQ 0.08 fF on CMP, −11.5 mV. Fix: the equaliser at the outer end and CMP's riser kept clear; 0.063 and 0.071 fF, balanced.
51. **Latch routing trials, none taken.** VSS shield tracks raised VOUT–VSS from 0.88 to 1.26 fF for no gain; a VOUT riser clear of all stubs gave 0.96 fF and no gain; a two-tier latch put 0.84 fF between eval_n and VOUT; series pairs joined on Metal1 cut the capture wiring from 8.0 to 3.4 fF but added 0.064 and 0.071 fF from EVAL and eval_n onto VOUT, worth 1 mV alone. Magic counts coupling out to 8 µm, which keeps these.
52. **Narrow latch input pair, not taken.** MP1 and MN1 both at 0.15 µm × 2 µm tracked the gain inverter's threshold within 1.4 to 10.4 mV at every corner with unchanged current, but the extracted 1.10 V trip at ss_cold_rhigh, 125 °C came out 3.35 mV above the schematic (1.02548 against 1.02213 V), over the 2 mV budget; cause not isolated. Fix: MN1 at 0.9 µm with MP1 unchanged.
53. **The first mismatch record on the model took the nominal run as a 31st sample.** Cause: `signoff sim --samples 30` also runs the corner's nominal, in spec/model/tt beside tt_sample_1 to 30. Fix: only the sample folders count as samples, and the nominal is reported apart. Found in the run folder before any record was written.
54. **The first whole mismatch record on the model listed a failure that was none.** Cause: with MODEL_CHARACTERISE_ONLY the bench prints no model errors, so signoff reports model_1v10 and model_1v20 as not measured and exits 1. Fix: that exit is accepted only when every row line is exactly that case; any other row line or exit code, or a missing sample folder, counts as a failure.
55. **Model offset deck stalled on one mismatch sample (open).** In `make model-records MODEL_RECORDS=mismatch`, the offset block bench of sample 11 at tt stopped with "Timestep too small" 2.3 ns into a held-rail probe at the 1.20 V setting, naming the rail node, in two runs with the same seeds; the deck already limits the step to 0.2 ns (entry 5). Cause not shown. The record lists the sample as a failure and solves the other 29; listed in signoff/pending.
56. **make datasheet-runs would stop at its first corner.** The boost sweep runs VDD up to 1.32 V, where wl_high leaves its 1.30 to 1.45 V window by design, and signoff sim then exits non-zero; the target treated that exit as a failed run. Fix: the sweep goes on past signoff's exit code, and scripts/datasheet_plots.py stops on any missing run log, figure or rail point instead.

57. **Model's quadratic temperature terms missed the fast corners at 85 °C.** The held-out trip came out 12.5 and 13.5 mV high at ff_hot_rlow and 14.2 and 16.1 mV high at ff_hot_rhigh (1.10 and 1.20 V settings), against 10 mV, on the model's own per-temperature trips from five-temperature block runs (extracted detect, rangesw, compare and latch, outside CI). Cause: the detect diode's weak-inversion drain factor lifts Vdet by about 3 mV at 125 °C at the fast corners and far less at 85 °C, a bend that a quadratic through −40, 27 and 125 °C spreads over the whole range. Fix: the model adds the drain term with the diode's slope factor from its 27 °C sweep (section "Model over corners and temperature"); the model bench's held-out figures are given in the datasheet.
58. **The offset runs' detect rail would have left the detect table.** With the compare's rail held at the setting's nominal trip instead of at the corner's trip, the detect stage's rail must move about four times the distance between the two (S over the detect node's slope), to about 0.83 V at ss_cold_rlow, −40 °C, outside the detect sweep's 0.95 to 1.40 V. Found by working the case before the first run. Fix: the detect sweep runs from 0.70 to 1.55 V, and the generator stops on any rail outside its tables.
59. **Supply current over 10 µA at the 1.20 V setting with WL_IN pulsing.** The current bench, run at both settings for the first time, gave 10.159 µA extracted (9.002 µA schematic) at tt, VDD 1.20 V, against 7.426 µA at the 1.10 V setting (`signoff sim signoff/maytrip.toml current --corner tt`). Cause: at VDD 1.20 V the rail sits at the 1.20 V setting's trip, so the gain inverter's output rests at 0.44 to 0.47 V while EVAL is high, near the latch's input threshold, and the capture stack (XMP1 0.5/0.5 µm, XMP2, XMN2, XMN1 0.9/0.5 µm) conducts for the whole 50 ns half period: 2.82 µA of the stack against 0.40 µA at the 1.10 V setting (extracted, each stage on a supply of its own in a copy of the bench). Fix: XMP1 and XMN1 lengthened to 1 µm with their widths kept; the layout follows the netlist. The bench now gives 5.240, 7.458, 6.610 and 8.828 µA extracted (idle and pulsing, 1.10 V then 1.20 V setting) and 4.407, 6.625, 5.842 and 8.058 µA on the schematic. The latch's threshold fell about 20 mV, to 1 to 25 mV below the gain inverter's self-biased output at tt, ss and ff from −40 to 125 °C (DC sweeps outside the project), and its input load doubled to 13.6 fF. At the extraction's worst points (ss_cold_rhigh at 125 °C, ff_hot_rlow at −40 °C) the extracted trip lies −0.36 to +0.84 mV from the schematic, the dynamic offset −0.5 to +0.5 mV, with no wrong flag; the latch bench still captures 8 of 8 with the same delay.
60. **The first CI run of the model over temperature took 2511 s and 218.2 CPU minutes**, against 30 minutes and 180 CPU minutes (`bash .ci/run` on a fresh clone, 8 cores). The spec check took 1296 s and the planted faults 1150 s. Cause: each planted fault reruns its row at every corner on two cores, so the two faults aimed at the model bench (range_tap_swap and model_temperature_term_dropped) ran its 6.2 CPU minutes five times each, in three rounds one after another. Fix: the trip search takes three probes over an 8 mV bracket about the static trip in place of five over 32 mV, since every clocked trip lies within 4 mV of its static one (the end probe still moves the bracket when it does not); the model bench fits its compare table in 20 mV steps, makes the clocked offset runs at 27 °C alone, and runs its decks three at a time. One model bench run then takes 205 s of CPU and 117 s at ff_hot_rhigh. Its transistor searches give the same ten trips as before to 0.1 mV; the model's own trips move by up to 1.8 mV (125 °C, 1.20 V setting: +2.00 mV against +0.24 mV), from the offsets held over temperature, and the worst held-out difference stays +7.95 mV. One extracted trip search at ss_cold_rhigh and 125 °C takes 9.3 to 10.6 s of CPU with the same trip (1.02448 V).
61. **The second CI run of the model over temperature took 1808 s and 204.1 CPU minutes**, still over 30 minutes and 180 CPU minutes (`bash .ci/run` on a fresh clone, 8 cores; the spec check 1319 s, the planted faults 423 s, make test 148 passed, scripts/run.sh 974 s beside them). Cause: the two faults aimed at the model bench still reran all of its ngspice runs at every corner, about 4.4 CPU minutes a corner each, though a fault in the generator changes none of them and a fault in the detector's netlist only the transistor searches; every trip probe ran three 100 ns evaluations where the second already decides; and the whole-circuit bench, the longest run at about 10 CPU minutes a corner, was listed after four others and started 412 s into the spec check. Fix: the model bench keeps each ngspice run in build/model-cache under a hash of its deck and of every file that the deck reads (the kit's files and ngspice by path, size and time, comment lines left out), and reuses it when all of these are equal; the generator's fault then reran none of its ngspice runs (4 s in place of 142 s at ff_hot_rhigh, `signoff sim signoff/maytrip.toml model` on a patched copy), and two tests show a run reused after a comment changes and rerun after a value does. The trip search's probes and the model's offset probes decide on the second evaluation (220 ns runs) and the flag steps start 100 ns earlier: on this version that gave the same trip and the same flag count at all 30 trip points and all 60 mismatch samples as the CI run's third-evaluation bench (`signoff sim signoff/maytrip.toml trip`, every corner, 27.0 CPU minutes), and the model package written anew from the new offset probes moves each offset by at most 16 µV with the same worst model rows (1.12, 2.00 and 7.95 mV, `make model-package`). The whole-circuit bench is listed first.
62. **The model's mismatch record solved 25 of 30 samples and gave a boost ratio of 1.4853.** `make model-records MODEL_RECORDS=mismatch`, first run on the model over corners and temperature. Causes: each sample's block benches are separate decks that draw their own devices, so the offset run's flag change lay up to about 100 mV of detect rail from the centre that the detect and compare decks predict, outside the offset bench's fixed 80 mV bracket, in samples 1, 4, 11, 13 and 28 (sample 11's earlier "Timestep too small" did not recur); the record read each sample's ratio as the first "TT: return" line of the package, which now holds the diode's slope factor first; and it took the new model_heldout row's "not measured" line, expected in a characterisation-only run, as a failure. Fix: the offset bench moves its bracket by its width towards the change when all seven probes agree, up to eight brackets (the nominal corners' runs keep one bracket and the committed package came out unchanged from `make model-package`); the record reads the ratio from the package's boost_ratio function, with a test; and model_heldout's line is expected like the other model rows'. The record then solved 30 of 30 samples, sigma 6.08 and 7.76 mV, boost ratio 1.2307.
63. **The compare's sg13_hv PMOS dummies stood in LVS as an extra device.** With their gates tied to VDD, signoff's LVS kept them as a device that the schematic does not have. Fix: each dummy's gate, source and drain go to PMID, the array's edge net, as the NMOS dummies' go to VSS, and LVS drops them; this adds most of PMID's extra wiring load (section "Diode and compare NMOS as one group").
64. **Diode halves' rings sharing a bar broke the contact rules.** Letting the diode halves' guard rings share a bar with the detect body's and the compare's put contacts too close together (Cnt.b and contact-bar errors in detect). Fix: the rings abut with bars of their own; diode half A stands 1 µm from the body and at least 1 µm from the compare.
65. **The degeneration resistor beside the compare's clock tier moved the extracted trip by up to +6.7 mV.** Drawn first below the compare's bottom tier, where the clock logic stood, the resistor's NSRC heads shared channel C0 with the clock gates: `signoff sim signoff/maytrip.toml trip -j 8` gave extracted trips −0.5 to +6.7 mV from the schematic's and dynamic offsets up to +6.5 mV, over the 2 mV and ±5 mV budgets (largest at ss_cold_rhigh, 125 °C, 1.10 V setting). Cause, from copies of that point's extracted netlist with capacitors removed: the compare's alone, and in it EVAL and EQ_B onto NSRC (1.8 and 2.6 fF), then DLY1 onto NSRC (0.41 fF) and EQ onto CMP (0.16 fF), each of the last two worth 3 mV. Marking NSRC high-impedance in the layout script removed the first two; the compare's tiers were then turned round, so that the arrays stand above the resistor and the clock logic in the top tier, and the compare is placed without mirroring. Marking NSRC alone left DLY1 and EQ; after the turn NSRC couples to no clock net and EQ and EQ_B put 0.080 and 0.048 fF on CMP (the compare's extraction at ss_cold_rhigh). The extracted trip lies −0.60 to +2.00 mV from the schematic's, dynamic offsets −0.5 to +2.5 mV (30 points).
66. **The search's long compare PMOS made the flag a strobe late.** With 6 × 0.81/8.47 µm sg13_hv and 6 × 0.63/8.78 µm sg13_lv PMOS, the trip bench's flag step gave flag_errors 2 at every temperature at ss_cold_rhigh (schematic). Cause, from a transient of the flag step at tt: the rail's 60 mV step kicked VCMP by about 15 mV through the PMOS gate capacitance (74 µm² of gate, sources on the rail), as much as the switching point's own move, and VCMP settled through the diode's 1/gm with a time constant of about 35 ns, so the decision 60 ns after the step still went the old way. The static search cannot see this. Fix: both halves at half the search's W and L (a quarter of the gate); no wrong flag at 20 points on the schematic and none at the 30 extracted points and 60 samples.
67. **Four wider diode fingers moved the trips by −9 to −28 mV.** The search's five 7.8 µm diode fingers cannot make two equal halves; four of 9.75 µm, the same W and L in all, gave a static spread 6 mV wider and trips 9 to 28 mV lower (`trip_sizing_search.py candidate-zero`). Cause: the finger width moves the kit model's threshold; the diode's Vgs at 2 µA, tt, 27 °C is 182.6 mV with 9.75 µm fingers against 187.8 mV with 7.8 µm ones. Fix: four fingers of 7.8 µm, and the string and tap re-centred.
68. **The 90-segment string would not fold into three rows, and the tap was longer than a row.** The layout script folds the string into rows of odd segment counts, so that each row ends on the side where the next starts; three odd counts cannot sum to 90. The search's 26.71 µm tap then hung past its row into the one below and shorted VDET to VSS in the first drawing. Fix: four rows, and the tap as one rppd of two segments (b = 1), flipped so that both heads stand level with the string's last head; folding the search's tap so changed its static trips by less than 0.1 mV.
69. **The boost bench's WL mean failed at tt, 1.31 V.** `meas ... avg` over the pulse's last 2 ns found no time point inside them: with the 50 ns step limit a flat pulse was crossed in one step from before 157 ns to 159.9999 ns. Fix: the mean of five `find ... at=` samples 0.5 ns apart, which interpolate; the same run with a 2 ns step limit gave the same 1.59146 V in twice the time.
70. **Re-centred on the schematic, the boost missed on the extraction.** Cx at 11.6 µm met both ends on the schematic by about 3 mV, but the drawn stage's extraction gave 1.2984 V at 1.08 V (ss_cold) and a 1.6005 V peak at 1.31 V (ff_hot). Cause: the extraction's loads on BOOSTED and the nodes that ride with it in a pulse (WL, PRECHARGE_GATE, DIRECT_GATE), about 24 fF against the schematic's 11 fF estimate, and the junction areas of the drawn devices, which miss the cap_cmim corner and so widen the ratio's corner spread. Fix: Cb and Cx at 1.5 times the area, centred on the extraction (section above).
71. **LVS refused the schematic's estimated wire loads.** The cparasitic instances XC2 and XC3 (11 fF on BOOSTED, 2 fF on PLATE) are ideal elements that no layout can hold. Fix: removed from the schematic; the stage is simulated from its extraction, as the detector core's cells are.
72. **The first floorplan of the stage cost 45 to 55 mV of boost.** Cause: the nodes that rise with BOOSTED were wired beside rails. Fix: the drivers' NMOS either side of the BOOSTED n-well and those nodes on the tracks under BOOSTED; then 6 mV at ss_cold against the schematic with its estimated loads.
73. **The kit's cap_cmim PCell drew TopMetal1 narrower than 1.64 µm** for some sizes (3.1 × 2.2 µm). Fix: TopMetal1 covers the whole MIM; a capacitor under about 2.1 × 1.7 µm is refused with a message.
74. **Cx at 15.2 µm square put a PULL_DOWN stub 0.21 µm from a VSS stub** (the script's own spacing stop). Cause: the wider band moved the devices' straight stubs over the row's. Fix: Cx drawn 14.2 × 16.3 µm, taller instead of wider, at a like area.
75. **The stage-alone bench stopped with "timestep too small" at ff, 125 °C** with a 0.1 ns step limit. Fix: 50 ps.
76. **Transistor pairs over the kit's limits at 1.31 V (open).** On the accepted waveform of the extraction: the drain junction of XM6 at 1.610 to 1.617 V, as DIRECT_GATE rises 15 to 18 mV above BOOSTED at the end of a boosted pulse; that of XM3 at 1.604 to 1.606 V, as DRIVER_GATE falls 9 to 16 mV below VSS there (PULL_DOWN dips by Miller coupling as D2 falls, and WL's fall couples in through XM8's gate); and at ss_cold the kit latch XU8's internal NMOS at Vds 1.613 V, where a BOOST_EN edge kicks its floating nodes outside the rails. Three attempts on XM3's undershoot, on the schematic with a two-pulse copy of the boost bench kept outside the project, at tt, ss_cold and ff_hot, 1.08 and 1.31 V: the PULL_DOWN inverter at twice and four times the drive (−16.4 mV became −15.1 and −13.5 mV at tt, 1.31 V); a cap_cmim of 10 and 20 fF from DRIVER_GATE to VSS (−11.6 and −9.0 mV, but wl_high at ss_cold fell by 1.5 and 5 mV, below 1.30 V with 20 fF); Cb and Cx at 1.5 times the area (no change). None was taken. XM6's and XU8's cases showed only on the extraction at the end and were not tried.
77. **The SOA peaks' node dump was 166 MB a run** when the deck kept every vector: ngspice saves the PSP models' internal nodes too (1,266 of 1,479 columns). Fix: the deck saves the stage's nodes by name, in both the schematic's and the extraction's spelling, as `scripts/soa_peaks.py --nodes` lists them; ngspice skips names that a run lacks, and the peaks fail on any stage node not written. 7 MB a run.
78. **CI over its budget with the boost stage's extraction in every row.** A clean-clone CI run of commit c0fcd6e took 1827 s and 185.5 CPU minutes, against 1800 s and 180. Cause: the whole-circuit bench took about 13 CPU minutes a corner on the extracted stage, against about 10 on its schematic, and started 8 minutes into the spec check, after the trip and boost runs; the boost bench's 15 runs took about 2 CPU minutes each. Fix: signoff/maytrip.toml simulates the stage's schematic with its extraction's wire loads (`make wlboost-loaded`; 5 fF on BOOSTED, fitted so that the boosted level at ss_cold, 1.08 V, lies within 2 mV of the extraction's, 7.4 fF on WL and 6.7 fF on PLATE); the extraction is run outside CI and in signoff/wlboost.toml. Listed in signoff/pending.
79. **One boosted pulse counted short at ss_cold after the ratio's centring.** The same CI run's whole-circuit bench gave 1 error at ss_cold_rlow and at ss_cold_rhigh. Cause: at ss the ratio falls with the rail, to 1.1975 at 1.00 V, under the bench's 1.20 floor. Fix: Cx 14.2 × 15.6 µm (third attempt above); `signoff sim signoff/maytrip.toml system --corner ss_cold_rlow` on the extraction at Cx 14.2 × 15.85 µm gave 0 errors.
80. **The drawn core's cells were placed but not wired.** The core's top cell held detect, compare, rangesw and latch 1 µm apart with no wire between them and no pin, so a die made from it would hold no working detector. Cause: signoff/detector_core.toml listed the leaf cells alone, and every row of signoff/maytrip.toml joined their extractions with the ideal wires of spice/detector.spice, so nothing compared the core with its netlist. Fix: the core itself is a drawn cell of signoff/detector_core.toml, spice/detector.spice against build/gds/detector.gds (whose top cell was named detector_core and is now detector); on the unwired core its LVS and extraction failed ("the port VDD has no label on a drawn shape of the top cell"). The core was then wired and pinned (section "Core wiring"), with DRC clean and LVS matched, and every row simulates its extraction. A copy with VOUT's junction to the latch left out failed LVS (two unmatched nets), so the check reads the wiring and not only the labels.
81. **The model's block benches needed the leaf cells apart.** The detect, compare and offset benches instantiated detect, rangesw, compare and latch separately, the offset runs with the detect stage on a rail of its own; the whole core's extraction is one netlist on one VDD. Fix: the benches instantiate the core; the compare bench holds EN low and drives VCMP through one rppd segment, and the offset runs move VCMP by a current through 100 kΩ from the held rail's operating point, each through the core's netlist with VCMP brought out as a port (detector_vcmp, written by scripts/model_bench.py, with tests); the generator places each probe by its static VCMP. The first run put the runs' own parameters ahead of the inlined bench, whose own `.param` lines then held, so both offset runs ran at the 1.10 V setting and the generator stopped with "2 points are too few for a line"; the runs' parameters now follow the bench. The planted fault range_tap_swap, a slip of the core's netlist alone before, no longer passes LVS that way, and is drawn in the core's wiring as well; the model then takes the 1.10 V setting's input as the detect node itself and misses by 72.9 to 118.5 mV (planted-fault run of the CI run of a47daad). The layout fault tap_bridge_open now fails the LVS of detect and of the core.
82. **FLAG's riser beside VOUT's put 1.1 fF on the latch's input.** The latch had no FLAG riser before; the one that takes FLAG to the core's pin first stood 0.5 µm from VOUT's, and at 1.5 µm still gave 0.29 fF, against 0.012 fF in the unwired latch. Fix: FLAG's riser keeps 3 µm from VOUT's wiring, and also clear of it where it leaves the latch upwards (0.10 fF); the latch grew 0.3 µm in width.

83. **A 30 mV rail step with a 1 ns edge just before EVAL rose was latched one strobe late.** The trip bench stepped the rail with 10 ns edges ending 10 ns before an EVAL rise, and passed. With 1 ns edges ending 2 ns before it (added to the bench) the first flag was wrong at 24 of the 30 points. Cause: the equalised CMP, held to VSS, kept the old rail's level, and PMID and VCMP were still kicked, so the evaluation started 46 mV off (tt). Fix: the thin-oxide compare PMOS at a quarter of its gate and an inverted PMOS from CMP to VDD (section "Rail step just before an evaluation"). Steps from 1.32 or 1.00 V were still latched late (failure 84).

84. **A step from 1.32 V down, or from 1.00 V up, to 30 mV past the trip was latched one strobe late.** The trip bench stepped the rail only between 30 mV above and 30 mV below the trip. With steps from the ends of the rail range added, the first flag was wrong 2 to 4 times at each of the 30 points. Cause: the weak gain inverter, as the equaliser's diode load, let the compare pair's current hold the equalised CMP far from its threshold at the old rail, and it did not settle within EVAL's low half. Fix: the gain inverter four times as wide, and EQ's riser and track moved away from CMP, whose kick at the equaliser's release had grown to 8.5 mV of dynamic offset (section "Steps from the ends of the rail range").

## Run time

The CI run of this version (`bash .ci/run` in a fresh clone with an empty HOME and a copy of the shared folder beside it, 8 cores) took 1132 s, 19 minutes, within the 30-minute aim; its make test step ran 102 tests, all passed. The first cut's run took 2511 s. The system bench no longer sets the time: one run takes 8.6 to 13 CPU minutes a corner (design failure 23), and the five run side by side. signoff/maytrip.toml's spec check took 971 s of the run, with the trip rows on the extracted core. One extracted trip search at the ss_cold_rhigh process and 125 °C takes 47 s of CPU with 11 probes, because the extracted dynamic offset moves the static bracket twice, against 22.4 s for the schematic search at the same point and the 20 s budget (layout section). The outside-CI targets took 1728 s (`make crossings`), 1226 s (`make rppd-width`) and about 10 minutes (`make sigma-budget`).

The sequencer's flow script (`make seqflow`, two threads) takes 80 to 111 s on this machine, 44 to 63 s of it in the flow's steps and most of that in detailed routing; the timing at both corners adds about 2 s. CI runs it once, as the seqflow bench.

The CI run of the version with the model, the sequencer bench and flow (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores) took 1341 s, 22 minutes: make test 133 passed; signoff/maytrip.toml's spec check 837 s and its three faults 409 s; both configurations SIGNOFF OPEN with every miss in signoff/pending.
A second CI run, of the last code change (the model bench's shared deck head), took 1714 s, 29 minutes: make test 133 passed; the spec check 1222 s; both configurations SIGNOFF OPEN. The spec check's time varied by 385 s between the two runs with the same benches, so the 30-minute aim has little margin.

The CI run of the version with the interlocked boost stage, the redrawn compare and the wider latch input (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores) took 1508 s, 25 minutes: make test 135 passed; signoff/maytrip.toml's spec check 974 s and its three faults 400 s; both configurations SIGNOFF OPEN. Every extracted trip search now takes 5 probes. A second CI run, of the model records' script changes and one added test, took 1623 s (make test 136 passed; spec check 1093 s) with the same values.csv. Outside CI on this version, `make crossings` took 1481 s and `make model-records` about 27 minutes for the mismatch record (two jobs).

The CI run of commit caea1e6, the model over corners and temperature with the fixes of failures 60 and 61 (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores), took 1415 s and 148.9 CPU minutes, against 1800 s and 180 CPU minutes: scripts/run.sh 847 s in its own clone beside the rest (exit 0); make test 150 passed; signoff/maytrip.toml's spec check 1136 s, with the whole-circuit bench's first run folder written at its start and the trip bench's 54 s later; its four planted faults 226 s, the generator's fault reusing all 19 ngspice runs of each corner's model bench and the tap fault 9 of 19; the model bench 186 to 218 s of CPU a corner. Both configurations ended SIGNOFF OPEN with only listed rows open.

The CI run of commit 0530c20, which adds the model records' fixes (design failure 62) and one test, took 1262 s and 134.3 CPU minutes: scripts/run.sh 747 s, make test 151 passed, the spec check 1010 s and the planted faults 196 s, the model bench 168 to 183 s of CPU a corner; every row of its values.csv has the same count of values, lowest and highest as in caea1e6, and both configurations ended SIGNOFF OPEN with only listed rows open.

The CI run of commit edfb0b6, with the core redrawn as one common-centroid group and the model package written from it, took 1318 s and 137.1 CPU minutes: scripts/run.sh 775 s, make test 157 passed, the spec check 1036 s and the planted faults 179 s, the model bench 170 to 180 s of CPU a corner; both configurations ended SIGNOFF OPEN with only listed rows open. On the redrawn core the trip rows gave 1.0245 to 1.1869 V and 1.1180 to 1.2834 V, and the trip sigma 6.44 and 8.07 mV, against 4.91 and 6.38 mV before the redraw (still within 12 mV); the cause of that change was not investigated.

The CI run of commit d60b97b, with the fourth attempt's sizing drawn and the model package written from it, took 1259 s and 127.4 CPU minutes: scripts/run.sh 655 s, make test 157 passed, the spec check 950 s and the planted faults 222 s; both configurations ended SIGNOFF PASS, with signoff/pending holding only figures that no locked row judges and the open review finding U2. Outside CI on that commit, `make crossings` took 1045 s and `make model-package` about 2 minutes with five jobs.

The CI run of commit c0fcd6e, with the boost stage's extraction in every row of signoff/maytrip.toml, took 1827 s and 185.5 CPU minutes, over both limits (failure 78); its whole-circuit bench also counted one boosted pulse short at ss_cold (failure 79). The CI run of commit deb0b07, with the stage's schematic and its extraction's wire loads in those rows, took 1652 s and 176.4 CPU minutes: scripts/run.sh 880 s, make test 169 passed, the spec check 1303 s and the planted faults 238 s; signoff/detector_core.toml and signoff/wlboost.toml ended SIGNOFF PASS and signoff/maytrip.toml SIGNOFF OPEN with only the listed 1.31 V boost rows open. Its 176.4 CPU minutes leave 3.6 against the limit: the boost bench's fifteen runs (three rails) and the whole-circuit bench's six are the largest shares.

The CI run of commit a47daad, with the core wired and every row on its whole extraction, took 1430 s and 149.2 CPU minutes: scripts/run.sh 799 s, make test 174 passed, the spec check 1053 s and the planted faults 273 s, the model bench 150 to 198 s of CPU a corner; signoff/detector_core.toml and signoff/wlboost.toml ended SIGNOFF PASS and signoff/maytrip.toml SIGNOFF OPEN with only the listed 1.31 V boost rows open. The CPU time fell from the 176.4 minutes of the CI run of deb0b07; the cause was not looked for. Outside CI on that commit, `make model-package` took 2 minutes 27 s and 16.2 CPU minutes with five jobs.

The CI run of commit 0b58c49, with CMP held to the rail and the trip bench's fast steps, took 1802 s and 158.9 CPU minutes while other simulations of this project (a whole-circuit run, schematic benches and a current sweep, up to six jobs) shared the machine: scripts/run.sh 1117 s, make test 174 passed, the spec check 1416 s and the planted faults 283 s, the model bench 183 to 228 s of CPU a corner; signoff/detector_core.toml and signoff/wlboost.toml ended SIGNOFF PASS and signoff/maytrip.toml SIGNOFF OPEN with only the listed 1.31 V boost rows open. The trip bench's 30 points took 8.9 CPU minutes in a run of their own (`signoff sim signoff/maytrip.toml trip --samples 0 -j 7`), against 8.2 minutes on commit d799342, whose bench already had the fast steps. The CI run of commit dedeaaa, the same circuits and benches with the documents, took 1413 s and 151.8 CPU minutes with the machine to itself: scripts/run.sh 755 s, make test 174 passed, the spec check 1067 s and the planted faults 253 s, and every row of its values.csv with the same count of values, lowest and highest as in 0b58c49's run.

The trip bench's steps from 1.32 and 1.00 V lengthen its flag run from 720 to 1520 ns. With the time step held to 0.2 ns, as in the probes, a run took 55 s of CPU at tt against 34 s for 6c605a3's bench on the same machine, and the CI run of commit d430593 took 2689 s and 296.5 CPU minutes, over both limits, on a machine about twice as slow as that of the runs above (6c605a3's trip bench 34 s a run at tt there, against 16.9 s recorded for one run at ss_cold_rhigh, 125 °C; the whole-circuit bench at tt took the same CPU time for 6c605a3 and d430593). Every edge of the flag run is a breakpoint, so its time step may now reach 0.5 ns: a run takes 35 s at tt, and the 30 points and 60 mismatch samples give the same trips and no wrong flag, while the compare of 6c605a3 still gives 2 to 4 wrong flags at tt.
