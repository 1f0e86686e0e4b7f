* Maytrip detector core static trip, 1.10 V setting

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

.param logic_high=1.4
.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 gmin=1e-11

* Rail through its source resistance
vrail rail_source 0 dc 1.2
rrail rail_source vdd 2

* Controls through kit buffers on the rail: enabled, evaluating, 1.10 V setting
ven en_source 0 dc {logic_high}
vev eval_source 0 dc {logic_high}
vrs rsel_source 0 dc 0
xen en en_source vdd 0 sg13g2_buf_1
xeval eval eval_source vdd 0 sg13g2_buf_2
xrsel rsel rsel_source vdd 0 sg13g2_buf_1

* Detector core, FLAG into the sequencer's input buffer
xdut vdd 0 en eval rsel flag detector
xload flag_seen flag vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(xdut.vout) v(xdut.xcompare.cmp) v(xdut.vcmp)

* Rail at which the gain inverter's output crosses its input
dc vrail 0.95 1.40 1m
meas dc static_v when v(xdut.vout)=v(xdut.xcompare.cmp) cross=1
meas dc vcmp_at_trip find v(xdut.vcmp) when v(xdut.vout)=v(xdut.xcompare.cmp) cross=1
.endc
.end
