* Maytrip analog supply current

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/detect.spice
.include ../cells/rangesw.spice
.include ../cells/compare.spice
.include ../cells/latch.spice
.include ../cells/wlboost.spice
.include sram_row16.spice
.include ../spice/maytrip_ana.spice

.param vdd=1.2
.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 gmin=1e-11

* Analog rail and logic rail
* The IP's analog blocks have a rail of their own here, so that its source
* counts their current alone. The buffers standing in for the sequencer and
* the SRAM row's periphery sit on a second source at the same level.
vana ana_source 0 dc {vdd}
rana ana_source vdd_ana 1
vlogic vdd_logic 0 dc {vdd}

* Sequencer outputs through kit buffers
* A 10 MHz EVAL with EN high and BOOST_EN held low: no boost event. RSEL
* and WL_IN are set per run below; WL_IN, when it pulses, rises 30 ns into
* every strobe.
vev eval_source 0 dc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
ven en_source 0 dc {vdd}
vlow low_source 0 dc 0
vrsel rsel_source 0 dc 0
vwlin wl_in_source 0 dc 0 pulse(0 {vdd} 80n 0.2n 0.2n 9.8n 100n)
xeval eval eval_source vdd_logic 0 sg13g2_buf_2
xen en en_source vdd_logic 0 sg13g2_buf_1
xrsel rsel rsel_source vdd_logic 0 sg13g2_buf_1
xwlin wl_in wl_in_source vdd_logic 0 sg13g2_buf_1
xboost boost_en low_source vdd_logic 0 sg13g2_buf_1

* IP with its loads
* FLAG drives the sequencer's input buffer; WL drives the 16-cell row with
* its bit lines precharged and its write drivers off.
xdut vdd_ana 0 en eval rsel flag wl_in boost_en wl maytrip_ana
xflag flag_seen flag vdd_logic 0 sg13g2_buf_1
xrow wl vdd_logic 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram_row16

.control
set num_threads=1
save i(vana)
let rail = @vana[dc]
set rail = "$&rail"

* Both settings, WL_IN idle then pulsing
* Each run settles ten strobes, then averages ten. The first microsecond
* lets the detect node, latch and boost stage settle from whatever the
* operating point gave them. At VDD 1.20 V the rail sits at the 1.20 V
* setting's trip, where the compare output rests near mid-rail.
set run = 0
foreach name idle_1v10 pulsing_1v10 idle_1v20 pulsing_1v20
  let rsel_level = $rail * ($run ge 2)
  let wl_in_level = $rail * (($run eq 1) + ($run eq 3))
  alter @vrsel[dc] = $&rsel_level
  alter @vwlin[pulse] = [ 0 $&wl_in_level 80n 0.2n 0.2n 9.8n 100n ]
  tran 1n 2u
  * Placeholder of the wrong sign
  let idd = 1
  meas tran idd avg i(vana) from=1u to=2u
  if idd lt 0
    let idd_ua = -idd * 1e6
    set idd_{$name} = "$&idd_ua"
  else
    echo "current bench: no average for $name"
  end
  let next = $run + 1
  set run = "$&next"
end

* Print what was measured
* The specification's row takes both idle runs, or neither.
if $?idd_idle_1v10
  if $?idd_idle_1v20
    echo "idd_avg_ua = $idd_idle_1v10"
    echo "idd_avg_ua = $idd_idle_1v20"
  end
end
if $?idd_idle_1v10
  echo "idd_idle_1v10_ua = $idd_idle_1v10"
end
if $?idd_pulsing_1v10
  echo "idd_pulsing_1v10_ua = $idd_pulsing_1v10"
end
if $?idd_idle_1v20
  echo "idd_idle_1v20_ua = $idd_idle_1v20"
end
if $?idd_pulsing_1v20
  echo "idd_pulsing_1v20_ua = $idd_pulsing_1v20"
end
.endc
.end
