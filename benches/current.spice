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
* A 10 MHz EVAL with EN high, the 1.10 V setting and BOOST_EN held low: no
* boost event. WL_IN is held low in the first run and pulses 30 ns into
* every strobe in the second.
vev eval_source 0 dc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
ven en_source 0 dc {vdd}
vlow low_source 0 dc 0
vwlin wl_in_source 0 dc 0 pulse(0 {vdd} 80n 0.2n 0.2n 9.8n 100n)
xeval eval eval_source vdd_logic 0 sg13g2_buf_2
xen en en_source vdd_logic 0 sg13g2_buf_1
xrsel rsel low_source vdd_logic 0 sg13g2_buf_1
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
save i(vana) v(flag)

* Hold WL_IN low
let rail = @vana[dc]
set rail = "$&rail"
alter @vwlin[pulse] = [ 0 0 80n 0.2n 0.2n 9.8n 100n ]

* Settle ten strobes, then average ten
* The first microsecond lets the detect node, latch and boost stage settle
* from whatever the operating point gave them.
tran 1n 2u
let idd_avg = 0
meas tran idd_avg avg i(vana) from=1u to=2u
let idd_avg_ua = -idd_avg * 1e6
set idle = "$&idd_avg_ua"

* Pulse WL_IN every strobe
alter @vwlin[pulse] = [ 0 $rail 80n 0.2n 0.2n 9.8n 100n ]
tran 1n 2u
let idd_pulsing = 0
meas tran idd_pulsing avg i(vana) from=1u to=2u
let idd_wl_pulsing_ua = -idd_pulsing * 1e6

* Print what was measured
let idd_avg_ua = $idle
if idd_avg_ua gt 0
  echo "idd_avg_ua = $&idd_avg_ua"
end
if idd_wl_pulsing_ua gt 0
  echo "idd_wl_pulsing_ua = $&idd_wl_pulsing_ua"
end
.endc
.end
