* Wordline boost bench

* models and cells for running by hand
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Print the kit's SOA warnings
.param SWSOA = 1

.include ../cells/wlboost.spice
.include sram_row16.spice

.param vdd=1.08
.param edge=0.2n

* supply
* The rail holds vdd through the sweep and the first idle, falls to 1.00 V in
* the second idle, and recovers to 1.32 V with the boost enabled.
vdd vdd 0 pwl(0 {vdd} 18000n {vdd} 18100n 1.00 21400n 1.00 21500n 1.32)

* wordline pulses
* Pulses 0 to 11 come every 100 ns, pulse 12 after a 10 us idle and pulse 13
* after a second one, at 1.00 V. Pulse 14 comes on the ramp, pulse 15 at 1.32 V.
vwl wl_src 0 pwl(0 0
+ 50n 0 {50n+edge} {vdd} 60n {vdd} {60n+edge} 0
+ 150n 0 {150n+edge} {vdd} 160n {vdd} {160n+edge} 0
+ 250n 0 {250n+edge} {vdd} 260n {vdd} {260n+edge} 0
+ 350n 0 {350n+edge} {vdd} 360n {vdd} {360n+edge} 0
+ 450n 0 {450n+edge} {vdd} 460n {vdd} {460n+edge} 0
+ 550n 0 {550n+edge} {vdd} 560n {vdd} {560n+edge} 0
+ 650n 0 {650n+edge} {vdd} 660n {vdd} {660n+edge} 0
+ 750n 0 {750n+edge} {vdd} 760n {vdd} {760n+edge} 0
+ 850n 0 {850n+edge} {vdd} 860n {vdd} {860n+edge} 0
+ 950n 0 {950n+edge} {vdd} 960n {vdd} {960n+edge} 0
+ 1050n 0 {1050n+edge} {vdd} 1060n {vdd} {1060n+edge} 0
+ 1150n 0 {1150n+edge} {vdd} 1160n {vdd} {1160n+edge} 0
+ 11250n 0 {11250n+edge} {vdd} 11260n {vdd} {11260n+edge} 0
+ 21350n 0 {21350n+edge} {vdd} 21360n {vdd} {21360n+edge} 0
+ 21450n 0 {21450n+edge} {vdd} 21460n {vdd} {21460n+edge} 0
+ 21550n 0 {21550n+edge} {vdd} 21560n {vdd} {21560n+edge} 0)

* boost enable
* Pulses 2 to 11 each see one enable edge across the wordline rise and the
* opposite edge across its fall, offset by -0.2 to +0.2 ns in 0.1 ns steps,
* first rising then falling at the rise. The enable falls in the first idle
* and rises in the second.
vbe be_src 0 pwl(0 {vdd}
+ 200n {vdd} {200n+edge} 0 249.8n 0 {249.8n+edge} {vdd} 259.8n {vdd} {259.8n+edge} 0
+ 300n 0 {300n+edge} {vdd} 349.8n {vdd} {349.8n+edge} 0 359.8n 0 {359.8n+edge} {vdd}
+ 400n {vdd} {400n+edge} 0 449.9n 0 {449.9n+edge} {vdd} 459.9n {vdd} {459.9n+edge} 0
+ 500n 0 {500n+edge} {vdd} 549.9n {vdd} {549.9n+edge} 0 559.9n 0 {559.9n+edge} {vdd}
+ 600n {vdd} {600n+edge} 0 650.0n 0 {650.0n+edge} {vdd} 660.0n {vdd} {660.0n+edge} 0
+ 700n 0 {700n+edge} {vdd} 750.0n {vdd} {750.0n+edge} 0 760.0n 0 {760.0n+edge} {vdd}
+ 800n {vdd} {800n+edge} 0 850.1n 0 {850.1n+edge} {vdd} 860.1n {vdd} {860.1n+edge} 0
+ 900n 0 {900n+edge} {vdd} 950.1n {vdd} {950.1n+edge} 0 960.1n 0 {960.1n+edge} {vdd}
+ 1000n {vdd} {1000n+edge} 0 1050.2n 0 {1050.2n+edge} {vdd} 1060.2n {vdd} {1060.2n+edge} 0
+ 1100n 0 {1100n+edge} {vdd} 1150.2n {vdd} {1150.2n+edge} 0 1160.2n 0 {1160.2n+edge} {vdd}
+ 6200n {vdd} {6200n+edge} 0 16300n 0 {16300n+edge} {vdd})

* write enable
* Pulse 0 writes the pattern that later pulses read. Pulse 15 writes it again,
* since a write lifts the boosted level about 20 mV over a read.
vwe we_src 0 pwl(0 0 45n 0 {45n+edge} {vdd} 65n {vdd} {65n+edge} 0
+ 21545n 0 {21545n+edge} {vdd} 21565n {vdd} {21565n+edge} 0)
vd d_src 0 {vdd}

* input buffers
xbwl wl_in wl_src vdd 0 sg13g2_buf_1
xbbe boost_en be_src vdd 0 sg13g2_buf_1
xbwe we we_src vdd 0 sg13g2_buf_1
xbd d d_src vdd 0 sg13g2_buf_1

* bit-line precharge, off from the wordline rise until about 2 ns after its fall
xpd1 pre_d1 wl_in vdd 0 sg13g2_dlygate4sd3_1
xpd2 pre_d2 pre_d1 vdd 0 sg13g2_dlygate4sd3_1
xpd3 pre_d3 pre_d2 vdd 0 sg13g2_dlygate4sd3_1
xpd4 pre_d4 pre_d3 vdd 0 sg13g2_dlygate4sd3_1
xpre pre_n wl_in pre_d4 vdd 0 sg13g2_or2_1

* boost stage and its row
xdut vdd 0 wl_in boost_en wl wlboost
xrow wl vdd 0 pre_n we d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram_row16

* The plain Newton start takes the lv models at ss and -40 C to NaN, so go straight to gmin stepping.
.options method=gear reltol=1e-4 noopiter

.control
set num_threads=1
save v(vdd) v(wl_in) v(wl) v(xdut.boosted) v(xdut.precharge_gate) v(xdut.driver_gate) v(xdut.direct_gate) v(xdut.plate)
* every node of the stage's transistors, its standard cells' included, for
* their SOA peaks: the names in the schematic and in the drawn stage's
* extraction, as `python3 scripts/soa_peaks.py --nodes RUN_FOLDER` lists
* them for a run of each; ngspice skips the names that a run does not have,
* and the peaks fail on any node of the stage that was not written
set soa_nodes = ( v(boost_en) v(vdd) v(wl) v(wl_in) v(xdut.boost_start) v(xdut.boosted)
+ v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6)
+ v(xdut.direct_gate) v(xdut.direct_on) v(xdut.driver_gate) v(xdut.driver_on)
+ v(xdut.interlock_drain) v(xdut.mode) v(xdut.open) v(xdut.plate)
+ v(xdut.plate_n) v(xdut.precharge_gate) v(xdut.precharge_off_n)
+ v(xdut.pull_down) v(xdut.xu1.net1) v(xdut.xu1.net2) v(xdut.xu1.net3)
+ v(xdut.xu14.net2) v(xdut.xu14.net4) v(xdut.xu15.b) v(xdut.xu15.net1)
+ v(xdut.xu17.net2) v(xdut.xu17.net4) v(xdut.xu2.net1) v(xdut.xu2.net2)
+ v(xdut.xu2.net3) v(xdut.xu3.net1) v(xdut.xu3.net2) v(xdut.xu3.net3)
+ v(xdut.xu4.net1) v(xdut.xu4.net2) v(xdut.xu4.net3) v(xdut.xu5.net1)
+ v(xdut.xu5.net2) v(xdut.xu5.net3) v(xdut.xu6.net1) v(xdut.xu6.net2)
+ v(xdut.xu6.net3) v(xdut.xu7.net2) v(xdut.xu7.net3) v(xdut.xu8.db)
+ v(xdut.xu8.gate_b) v(xdut.xu8.gate_bb) v(xdut.xu8.net4) v(xdut.xu8.net7)
+ v(xdut.xu8.net8) v(xdut.xu8.net9) v(xdut.xu8.qint) v(xdut.xu8.qint_b)
+ v(xdut.xu14_net2) v(xdut.xu14_net4) v(xdut.xu15_b) v(xdut.xu15_net1)
+ v(xdut.xu17_net2) v(xdut.xu17_net4) v(xdut.xu1_net1) v(xdut.xu1_net2)
+ v(xdut.xu1_net3) v(xdut.xu2_net1) v(xdut.xu2_net2) v(xdut.xu2_net3)
+ v(xdut.xu3_net1) v(xdut.xu3_net2) v(xdut.xu3_net3) v(xdut.xu4_net1)
+ v(xdut.xu4_net2) v(xdut.xu4_net3) v(xdut.xu5_net1) v(xdut.xu5_net2)
+ v(xdut.xu5_net3) v(xdut.xu6_net1) v(xdut.xu6_net2) v(xdut.xu6_net3)
+ v(xdut.xu7_net2) v(xdut.xu7_net3) v(xdut.xu8_db) v(xdut.xu8_gate_b)
+ v(xdut.xu8_gate_bb) v(xdut.xu8_net4) v(xdut.xu8_net7) v(xdut.xu8_net8)
+ v(xdut.xu8_net9) v(xdut.xu8_qint) v(xdut.xu8_qint_b) )
save $soa_nodes
stop when time > 1n
tran 1n 21.6u 0 50n

* mark the operating point's end and the stress for the SOA count, and each
* window's first accepted point for the SOA peaks
echo "soa count: soa_warnings"
echo "peak 0" > soa_windows.txt
delete all
stop when time > 21.3u
resume
echo "soa count: soa_stress_warnings"
let stress_from = length(time)
echo "stress_peak $&stress_from" >> soa_windows.txt
delete all
resume

* the stage's node voltages at every accepted time point, for the SOA peaks
set wr_singlescale
set wr_vecnames
wrdata soa_nodes.txt all

* measure the reference pulse
meas tran rail find v(vdd) at=10n
let half = rail / 2
meas tran rise_ref when v(wl_in)=half rise=2
* WL's mean over the pulse's last 2 ns, from five samples 0.5 ns apart: with
* the 50 ns step limit a flat pulse may hold no time point inside those 2 ns,
* where an avg measure fails (tt at 1.31 V), while find interpolates
let high_sum = 0
let k = 0
while k lt 5
  let at = rise_ref + 8n + k * 0.5n
  meas tran sample find v(wl) at=$&at
  let high_sum = high_sum + sample
  let k = k + 1
end
let high_mean = high_sum / 5
meas tran peak max v(wl) from=0 to=11.3u
meas tran boosted_peak max v(xdut.boosted) from=0 to=11.3u

* count partial and stale pulses
* A clean pulse stays within 50 mV over its last 4.4 ns, either near the rail
* or, while the rail is at vdd, near the reference boosted level. Only the
* pulses after the idles have an expected mode; the others may take either.
let expect = vector(14) * 0 - 1
let expect[12] = 0
let expect[13] = 1
let tolerance = 0.05
let partial = 0
let stale = 0
let k = 2
while k lt 14
  let edge_count = k + 1
  let start = -1
  meas tran start when v(wl_in)=half rise=$&edge_count
  meas tran rail_now find v(vdd) at=$&start
  let from = start + 6n
  let to = start + 10.4n
  let low = -1
  let high = -1
  meas tran low min v(wl) from=$&from to=$&to
  meas tran high max v(wl) from=$&from to=$&to
  let flat = (high - low) lt tolerance
  let plain = flat and abs(high - rail_now) lt tolerance
  let boosted = flat and (low - rail_now) gt 0.15
  if k lt 13
    let boosted = boosted and abs(high - high_mean) lt tolerance
  end
  if plain + boosted eq 0
    let partial = partial + 1
    echo "pulse $&k partial, $&low to $&high V"
  end
  if expect[k] eq 1 and plain eq 1
    let stale = stale + 1
    echo "pulse $&k stale, not boosted"
  end
  if expect[k] eq 0 and boosted eq 1
    let stale = stale + 1
    echo "pulse $&k stale, boosted"
  end
  let k = k + 1
end

* find the forward bias of each p+ area of the stage over its n-well
let forward = vector(6)
let forward[0] = vecmax(v(vdd) - v(xdut.boosted))
let forward[1] = vecmax(v(wl) - v(xdut.boosted))
let forward[2] = vecmax(v(xdut.precharge_gate) - v(xdut.boosted))
let forward[3] = vecmax(v(xdut.driver_gate) - v(xdut.boosted))
let forward[4] = vecmax(v(xdut.direct_gate) - v(xdut.boosted))
let forward[5] = vecmax(v(xdut.plate) - v(vdd))
let fwd_max = vecmax(forward)

* measure the stress at 1.32 V, pulse 15
meas tran stress_start when v(wl_in)=half rise=16
let to = stress_start + 20n
meas tran stress max v(wl) from=$&stress_start to=$&to

* print the figures
if high_mean gt 0.5
  echo "wl_high_v = $&high_mean"
end
if peak gt 0.5
  echo "wl_peak_v = $&peak"
end
if boosted_peak gt 0.5
  echo "boosted_peak_v = $&boosted_peak"
end
echo "well_fwd_v = $&fwd_max"
if stress gt 0.5
  echo "wl_stress_v = $&stress"
end
echo "partial_pulses = $&partial"
echo "stale_pulses = $&stale"
.endc
.end
