* Maytrip trip search and flag steps

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/detect.spice
.include ../cells/rangesw.spice
.include ../cells/compare.spice
.include ../cells/latch.spice
.include ../spice/detector.spice

.param range_sel=0
.param rail=1.2
.param step=0
.param logic_high=1.4
.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 gmin=1e-11

* Rail with its step source and local decoupling
* The step source sits in series, so one deck serves the held probes
* (all offsets 0) and the flag steps. Those start at 1.32 V, the top of the
* rail range, and step down with a 10 ns edge; then come the 30 mV steps
* about the trip, 10 ns and 1 ns edges each way; then steps from 1.00 V up
* and from 1.32 V down, each from a rail held through one evaluation. Every
* 10 ns edge ends 10 ns and every 1 ns edge 2 ns before an EVAL rise.
.param top=0
.param bottom=0
vrail rail_source 0 dc {rail}
vstep rail_step rail_source pwl(0 {top} 230n {top} 240n {-step} 430n {-step} 440n 0
+ 547n 0 548n {-step} 647n {-step} 648n 0 830n 0 840n {-step}
+ 915n {-step} 925n {bottom} 1030n {bottom} 1040n 0
+ 1115n 0 1125n {top} 1247n {top} 1248n {-step}
+ 1315n {-step} 1325n {bottom} 1447n {bottom} 1448n 0)
rrail rail_step vdd 2
xdecap vdd 0 cparasitic C=1p

* Controls through kit buffers on the rail
* EVAL is high at DC, so the .dc sweep sees the compare stage on.
vev eval_source 0 dc {logic_high} pulse(0 {logic_high} 50n 0.2n 0.2n 49.8n 100n)
ven en_source 0 dc {logic_high}
vrs rsel_source 0 dc {range_sel*logic_high}
xeval eval eval_source vdd 0 sg13g2_buf_2
xen en en_source vdd 0 sg13g2_buf_1
xrsel rsel rsel_source vdd 0 sg13g2_buf_1

* Detector core with the sequencer's input buffer as its load
xdut vdd 0 en eval rsel flag detector
xload flag_seen flag vdd 0 sg13g2_buf_1

* Start each run with FLAG low
* Without a hint the operating point can leave the latch at its balance
* point; its resolution a few ns into one mismatch sample's probe stopped
* the run with "timestep too small".
.nodeset v(flag)=0

.control
set num_threads=1
save v(vdd) v(flag) v(xdut.vout) v(xdut.xcompare.cmp)

* Bracket the trip statically
* The search state lives in shell variables, since destroy clears vectors.
dc vrail 0.95 1.40 1m
meas dc static_crossing when v(xdut.vout)=v(xdut.xcompare.cmp) cross=1
let bound = static_crossing - 0.004
set static = "$&static_crossing"
set low = "$&bound"
let bound = static_crossing + 0.004
set high = "$&bound"
destroy all

* Bisect with held rail levels
* FLAG after the second evaluation at a held level decides each probe: the
* first starts from the held rail's operating point, and deciding at the
* third instead gave the same trips at the 30 trip points and the 60
* mismatch samples (design notes, failure 61). Three probes take the 8 mV
* bracket about the static trip to 1 mV, since the clocked trip lies within
* 4 mV of it at most points (dynamic offsets of -2.5 to +4.5 mV on the
* extracted core, +0.5 to +2.5 mV on the schematic). Where all three agree,
* one probe at the bracket's end tells whether the trip lies outside it, and
* the bracket then moves by its width, so a large dynamic offset still prints
* its real figure. The search stops with an error after 30 probes, outside
* 0.90 to 1.45 V, or when a probe's transient stops short.
set probes = 0
set bisections = 0
set sagged_count = 0
set clear_count = 0
set searching = 1
while $searching > 0
  if $probes >= 30
    echo "trip search failed: no 1 mV bracket after 30 probes"
    quit 1
  end
  if $low < 0.90
    echo "trip search failed: the trip lies below 0.90 V"
    quit 1
  end
  if $high > 1.45
    echo "trip search failed: the trip lies above 1.45 V"
    quit 1
  end
  let target = ($low + $high) / 2
  if $bisections >= 3
    let target = $low + ($sagged_count gt 0) * ($high - $low)
  end
  set target = "$&target"
  alterparam rail = $target
  reset
  tran 0.5n 220n 0 0.2n
  let reached = time[length(time) - 1]
  if reached < 212e-9
    echo "trip search failed: a probe's transient stopped at $&reached s"
    quit 1
  end
  meas tran probe_flag find v(flag) at=212n
  meas tran probe_rail find v(vdd) at=212n
  let sagged = probe_flag gt probe_rail / 2
  set sagged = "$&sagged"
  destroy all
  let count = $probes + 1
  set probes = "$&count"
  if $bisections < 3
    let count = $bisections + 1
    set bisections = "$&count"
    if $sagged > 0
      set low = $target
      let count = $sagged_count + 1
      set sagged_count = "$&count"
    else
      set high = $target
      let count = $clear_count + 1
      set clear_count = "$&count"
    end
    if $bisections = 3
      if $sagged_count * $clear_count > 0
        set searching = 0
      end
    end
  else
    * end probe: a flag unlike the three bisections closes the search
    if $sagged > 0
      if $clear_count > 0
        set searching = 0
      end
    else
      if $sagged_count > 0
        set searching = 0
      end
    end
    if $searching > 0
      if $sagged_count > 0
        set low = $high
        let bound = $high + 0.008
        set high = "$&bound"
      else
        set high = $low
        let bound = $low - 0.008
        set low = "$&bound"
      end
      set bisections = 0
      set sagged_count = 0
      set clear_count = 0
    end
  end
end
let trip = ($low + $high) / 2
set trip = "$&trip"

* Step the rail past the trip
* The evaluation that starts after each step must latch the new side:
* FLAG high after the EVAL falls at 300, 600, 900 and 1300 ns, low after
* those at 500, 700, 1100 and 1500 ns, and low at the 1.32 V start. The
* 1 ns edges still kick VCMP through the compare PMOS gates when EVAL
* rises. Each wrong latched flag counts. The time step may reach 0.5 ns
* here, where the probes hold 0.2 ns: every edge is a breakpoint, and at
* tt the whole run took 35 s of CPU against 52 s with 0.2 ns, with the
* same trip and flags.
let start = $trip + 0.030
set start = "$&start"
let level = 1.32 - $start
set level = "$&level"
alterparam top = $level
let level = 1.00 - $start
set level = "$&level"
alterparam bottom = $level
alterparam rail = $start
alterparam step = 0.060
reset
tran 0.5n 1520n 0 0.5n
let reached = time[length(time) - 1]
if reached < 1512e-9
  echo "flag steps failed: the transient stopped at $&reached s"
  quit 1
end
let flag_errors = 0
foreach read 212e-9 312e-9 512e-9 612e-9 712e-9 912e-9 1112e-9 1312e-9 1512e-9
  meas tran flag_read find v(flag) at=$read
  meas tran rail_read find v(vdd) at=$read
  let sagged = flag_read gt rail_read / 2
  let expected = ($read eq 312e-9) + ($read eq 612e-9) + ($read eq 912e-9) + ($read eq 1312e-9)
  let flag_errors = flag_errors + (sagged ne expected)
end

* Report the figures
let dyn_offset = ($trip - $static) * 1000
echo "trip_v = $trip"
echo "static_v = $static"
echo "dyn_offset_mv = $&dyn_offset"
echo "flag_errors = $&flag_errors"
echo "probes = $probes"
.endc
.end
