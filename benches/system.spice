Maytrip whole circuit through the rail profile

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/detect.spice
.include $ROOT/cells/rangesw.spice
.include $ROOT/cells/compare.spice
.include $ROOT/cells/latch.spice
.include $ROOT/cells/wlboost.spice
.include $ROOT/spice/maytrip_ana.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/sram_row16.spice

* The plain Newton start takes the kit cells' models to NaN at ss and -40 C,
* so go straight to gmin stepping.
.options method=gear reltol=1e-4 noopiter

* Print the kit's SOA warnings
.param SWSOA = 1

* Run the sequencer in Icarus
* Compile it with make rtl. ngspice lowercases sim_args, so a run by hand
* needs a link named $root to the project's root in its run folder.
.model maytrip_seq_logic d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/maytrip_seq.vvp"]

* Rail profile
* 1.10 V setting: 1.25 V down to 1.00 V and back, then down to 1.05 V.
* 1.20 V setting from 4.575 us: up to 1.32 V, down to 1.08 V, then up to
* 1.15 V. Ramps move about 25 mV a strobe.
vprofile rail_profile 0 pwl(0 1.25 800n 1.25
+ 1800n 1.00 2200n 1.00 3200n 1.25 3500n 1.25 4300n 1.05 4600n 1.05
+ 5700n 1.32 6000n 1.32 7000n 1.08 7400n 1.08 7700n 1.15)

* Move to the midpoint of the trips
* The control block ramps this source from 8.0 us to 8.2 us once both
* trips of this run are known.
vmidpoint rail_midpoint rail_profile pwl(0 0 9820n 0)

* Supply impedance and decoupling
rsupply rail_midpoint vdd 1
csupply vdd 0 200p
vvss vss 0 0

* Strobe at 10 MHz, rising at 50 ns + k x 100 ns
vstrobe strobe_drive 0 pulse(1.32 0 50n 200p 200p 49.8n 100n)
xstrobe strobe strobe_drive vdd vss sg13g2_inv_1

* Assert reset, release it 25 ns into a strobe
* Reset falls at 20 ns because the co-simulation misses a reset held low
* from time zero.
vreset reset_drive 0 pwl(0 1.32 20n 1.32 20.2n 0 375n 0 375.2n 1.32)
xreset rst_n reset_drive vdd vss sg13g2_buf_1

* Change range 25 ns into an evaluation
* 0 to 1 at 1.05 V and 1 to 0 at 1.15 V in the profile, then both ways at
* the midpoint of the trips.
vrange range_drive 0 pwl(0 0 4575n 0 4575.2n 1.32 7775n 1.32 7775.2n 0
+ 8475n 0 8475.2n 1.32 9175n 1.32 9175.2n 0)
xrange range_sel range_drive vdd vss sg13g2_buf_1

* Open the memory traffic in windows
* Each window spans the strobes whose pulses a figure reads, and starts at
* an even strobe so that every read follows its write. Strobe k starts at
* k x 100 ns; the edges fall 40 ns into a strobe, clear of every traffic edge.
*   strobes 4 to 7: 1.25 V, 1.10 V setting, boost off, pattern and complement
*   strobes 20 to 23: 1.00 V, boost on, pattern and complement
*   strobes 44 to 56: range change at 1.05 V, then the ramp to 1.32 V, where
*     the boost is released and WL peaks
*   strobes 58 to 61: 1.32 V, 1.20 V setting, boost off
*   strobes 72 to 74: 1.08 V, 1.20 V setting, boost on
*   strobes 88 to 90 and 94 to 97: range changes at the midpoint
vtraffic traffic 0 pwl(0 0 440n 0 440.2n 1 840n 1 840.2n 0
+ 2040n 0 2040.2n 1 2440n 1 2440.2n 0 4440n 0 4440.2n 1 5740n 1 5740.2n 0
+ 5840n 0 5840.2n 1 6240n 1 6240.2n 0 7240n 0 7240.2n 1 7540n 1 7540.2n 0
+ 8840n 0 8840.2n 1 9140n 1 9140.2n 0 9440n 0 9440.2n 1 9820n 1)

* Pulse the wordline 30 ns into each strobe of a window
vwordline wordline_pulse 0 pulse(0 1.32 80n 200p 200p 9.8n 100n)
bwordline wordline_drive 0 v = v(wordline_pulse) * v(traffic)
xwordline wl_in wordline_drive vdd vss sg13g2_buf_2

* Open the bit lines around each pulse
vprecharge precharge_pulse 0 pulse(0 1.32 78n 200p 200p 36.8n 100n)
bprecharge precharge_drive 0 v = v(precharge_pulse) * v(traffic)
xprecharge pre_n precharge_drive vdd vss sg13g2_buf_4

* Write on every other pulse
* Pulses at strobes 4k and 4k + 2 write the pattern and its complement, and
* the pulses after them read it back.
vwrite write_pulse 0 pulse(0 1.32 78n 200p 200p 34.8n 200n)
bwrite write_drive 0 v = v(write_pulse) * v(traffic)
xwrite we write_drive vdd vss sg13g2_buf_4
vdata data_pulse 0 pulse(0 1.32 60n 200p 200p 199.8n 400n)
bdata data_drive 0 v = v(data_pulse) * v(traffic)
xdata d data_drive vdd vss sg13g2_buf_2

* Detector core and wordline boost
xanalog vdd vss en eval rsel flag wl_in boost_en wl maytrip_ana

* Sequencer
xsequencer vdd vss strobe rst_n flag range_sel en eval rsel boost_en
+ maytrip_seq_cosim

* Sixteen-cell row on the wordline
xrow wl vdd vss pre_n we d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 sram_row16

.control
set num_threads=1

* Restore the default trtol
* ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices, which
* doubles the time steps of the run; no figure here needs them.
set xtrtol=7
save vdd wl flag range_sel traffic q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15

* Mark the end of the operating point for the SOA count
stop when time > 1n
tran 0.5n 9820n
echo "soa count: soa_warnings"
delete all

* Pause once both trips are known
stop when time > 7800n
resume

* Find the 1.10 V trip on its falling ramp
* The trip is the rail at FLAG's first rise after the ramp starts. FLAG
* moves only at an EVAL fall, so this reads low by up to one ramp step. A
* FLAG already high there puts the trip at the ramp's top, and a FLAG that
* never rises puts it at the hold level below the ramp.
let flag_top = -9
meas tran flag_top find v(flag) at=850n > /dev/null
let flag_rise = -9
meas tran flag_rise when v(flag)=0.5 rise=1 from=850n to=2200n > /dev/null
let rail_top = -9
meas tran rail_top find v(vdd) at=850n > /dev/null
let rail_bottom = -9
meas tran rail_bottom find v(vdd) at=2200n > /dev/null
let rail_flag = -9
if flag_rise gt -1
  meas tran rail_flag find v(vdd) at=$&flag_rise > /dev/null
end
if (flag_top lt -1) | (rail_top lt -1) | (rail_bottom lt -1)
  echo "error: 1.10 V ramp not measured"
  quit 1
end
if flag_top gt 0.5
  let trip_lo_v = rail_top
  echo "note: FLAG high at the top of the 1.10 V ramp"
else
  if flag_rise gt -1
    if rail_flag lt -1
      echo "error: rail at the 1.10 V trip not measured"
      quit 1
    end
    let trip_lo_v = rail_flag
  else
    let trip_lo_v = rail_bottom
    echo "note: FLAG never rose on the 1.10 V ramp"
  end
end

* Find the 1.20 V trip on its falling ramp
let flag_top = -9
meas tran flag_top find v(flag) at=6000n > /dev/null
let flag_rise = -9
meas tran flag_rise when v(flag)=0.5 rise=1 from=6000n to=7400n > /dev/null
let rail_top = -9
meas tran rail_top find v(vdd) at=6000n > /dev/null
let rail_bottom = -9
meas tran rail_bottom find v(vdd) at=7400n > /dev/null
let rail_flag = -9
if flag_rise gt -1
  meas tran rail_flag find v(vdd) at=$&flag_rise > /dev/null
end
if (flag_top lt -1) | (rail_top lt -1) | (rail_bottom lt -1)
  echo "error: 1.20 V ramp not measured"
  quit 1
end
if flag_top gt 0.5
  let trip_hi_v = rail_top
  echo "note: FLAG high at the top of the 1.20 V ramp"
else
  if flag_rise gt -1
    if rail_flag lt -1
      echo "error: rail at the 1.20 V trip not measured"
      quit 1
    end
    let trip_hi_v = rail_flag
  else
    let trip_hi_v = rail_bottom
    echo "note: FLAG never rose on the 1.20 V ramp"
  end
end

* Ramp the rail to the midpoint and resume
let shift = (trip_lo_v + trip_hi_v) / 2 - 1.15
alter @vmidpoint[pwl] = [ 0 0 8000e-9 0 8200e-9 $&shift 9820e-9 $&shift ]
delete all
resume

* Find the range changes at the midpoint
let range_up = -9
meas tran range_up when v(range_sel)=0.55 rise=2 > /dev/null
let range_down = -9
meas tran range_down when v(range_sel)=0.55 fall=2 > /dev/null
let midpoint_v = -9
meas tran midpoint_v find v(vdd) at=8450n > /dev/null
if (range_up lt 8e-6) | (range_down lt range_up) | (midpoint_v lt -1)
  echo "error: range changes at the midpoint not found"
  quit 1
end

* Keep the scalars across the new plot
set trip_lo = "$&trip_lo_v"
set trip_hi = "$&trip_hi_v"
set midpoint = "$&midpoint_v"
set range_up = "$&range_up"
set range_down = "$&range_down"

* Find the highest wordline
let wl_max_v = vecmax(v(wl))
set wl_max = "$&wl_max_v"

* Resample on a uniform grid
linearize vdd wl range_sel traffic q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15
let points = length(time)
let step = time[1] - time[0]
let strobe_points = nint(100e-9 / step)
foreach signal vdd wl range_sel traffic q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
  let found = 0
  let found = length(v($signal))
  if found ne points
    echo "error: $signal missing from the run"
    quit 1
  end
end
let window_points = nint(30e-9 / step)
let sample_points = nint(32e-9 / step)

* Judge every wordline pulse
* Strobes outside the traffic windows have no pulse and are skipped. A pulse
* counts as boosted when WL peaks at 1.20 times the rail at that pulse or
* more within 30 ns of WL_IN's rise, the ratio that the boosted wordline's
* 1.30 V floor at 1.08 V asks for, and as a full unboosted pulse when it peaks
* within 0.1 V of the rail. The rail demands a boost below the selected
* setting's window (1.03 to 1.17 V, or 1.13 to 1.27 V) and none above it, and
* a pulse is judged when the rail and the setting at it and at the four
* strobes before it agree. Within four strobes of a range change, a pulse is
* also judged when the boost before the change already met the new setting,
* because a range change keeps BOOST_EN.
let strobes = 98
let pulses = 0
let reads_boosted = 0
let pulses_judged = 0
let boost_errors = 0
let range_pulses = 0
let range_errors = 0
let bits_read = 0
let bit_errors = 0
let boost_kept = 0
let boosted_last = 0
let setting_last = 0
let pulsed_last = 0
let j = 0
while j lt strobes
  let start = 80e-9 + j * 100e-9
  let index = nint(start / step)
  if (index + sample_points ge points) | (abs(time[index] - start) gt step / 2)
    echo "error: pulse $&j outside the resampled run"
    quit 1
  end
  let pulsed = traffic[index] gt 0.5
  if pulsed eq 0
    let pulsed_last = 0
    let j = j + 1
    continue
  end
  let pulses = pulses + 1

  * Classify the pulse
  let rail = vdd[index]
  let peak = vecmax(wl[index,index + window_points])
  let boosted = peak ge 1.20 * rail
  let full = peak gt rail - 0.1
  let setting = range_sel[index] gt rail / 2
  if (j gt 0) & (setting ne setting_last)
    let boost_kept = boosted_last
  end

  * Look back four strobes
  let side_first = 0
  let side_agree = 1
  let setting_agree = 1
  let k = 0
  while k le 4
    let back = index - k * strobe_points
    let back = back * (back ge 0)
    let setting_back = range_sel[back] gt vdd[back] / 2
    let low = 1.03 + 0.10 * setting
    let high = 1.17 + 0.10 * setting
    let side = (vdd[back] gt high) - (vdd[back] lt low)
    if k eq 0
      let side_first = side
    end
    if side ne side_first
      let side_agree = 0
    end
    if setting_back ne setting
      let setting_agree = 0
    end
    let k = k + 1
  end

  * Compare with what the rail demands
  let judged = 0
  if (side_first ne 0) & (side_agree eq 1)
    if setting_agree eq 1
      let judged = 1
    else
      if boost_kept eq (side_first lt 0)
        let judged = 1
      end
    end
  end
  if judged eq 1
    let pulses_judged = pulses_judged + 1
    if side_first lt 0
      let boost_errors = boost_errors + (boosted eq 0)
    else
      let boost_errors = boost_errors + ((boosted eq 1) | (full eq 0))
    end
  end

  * Check the range change at the midpoint
  let range_demand = -1
  if (start ge $range_up + 400e-9) & (start lt $range_down)
    let range_demand = 1
  end
  if start ge $range_down + 400e-9
    let range_demand = 0
  end
  if range_demand ge 0
    let range_pulses = range_pulses + 1
    if range_demand eq 1
      let range_errors = range_errors + (boosted eq 0)
    else
      let range_errors = range_errors + ((boosted eq 1) | (full eq 0))
    end
  end

  * Read back the row
  * Pulse 4k + 1 reads the pattern (even columns high), pulse 4k + 3 its
  * complement. Q is sampled 2 ns before the precharge returns.
  let phase = j - 4 * floor(j / 4)
  if (phase eq 1) | (phase eq 3)
    if pulsed_last eq 0
      echo "error: read at strobe $&j without its write"
      quit 1
    end
    let pattern = phase eq 1
    let reads_boosted = reads_boosted + boosted
    let sample = index + sample_points
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let expected = abs(pattern - ($bit - 2 * floor($bit / 2)))
      let level = v(q$bit)[sample] gt vdd[sample] / 2
      let bit_errors = bit_errors + (level ne expected)
      let bits_read = bits_read + 1
    end
  end

  let boosted_last = boosted
  let setting_last = setting
  let pulsed_last = 1
  let j = j + 1
end

* Check the counts
if (pulses lt 30) | (pulses_judged lt 12) | (range_pulses lt 6) | (bits_read lt 16 * 15)
  echo "error: too few pulses or bits checked"
  quit 1
end

* Report figures
let errors = boost_errors + bit_errors + range_errors
echo "trip_lo_v = $trip_lo"
echo "trip_hi_v = $trip_hi"
echo "midpoint_v = $midpoint"
echo "pulses = $&pulses"
echo "pulses_judged = $&pulses_judged"
echo "boost_errors = $&boost_errors"
echo "range_pulses = $&range_pulses"
echo "range_errors = $&range_errors"
echo "bits_read = $&bits_read"
echo "reads_boosted = $&reads_boosted"
echo "bit_errors = $&bit_errors"
echo "errors = $&errors"
echo "wl_max_v = $wl_max"
.endc

.end
