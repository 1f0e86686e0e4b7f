* Maytrip model: detect node and compare input against the rail

.param logic_high=1.4

* Rail and controls through kit buffers
vrail vdd 0 dc 1.2
ven en_source 0 dc {logic_high}
vrs rsel_source 0 dc 0
vev eval_source 0 dc {logic_high}
xen en en_source vdd 0 sg13g2_buf_1
xrsel rsel rsel_source vdd 0 sg13g2_buf_1
xeval eval eval_source vdd 0 sg13g2_buf_2

* Detector core, FLAG into the sequencer's input buffer
xdut vdd 0 en eval rsel flag detector
xload flag_seen flag vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.vdet) v(xdut.tap_hi) v(xdut.vcmp)

* Sweep the rail at each setting
* The range reaches well beyond every corner's trips, so that a trip
* outside its window still has its lines fitted about it.
dc vrail 0.70 1.55 2m
wrdata detect_1v10.txt v(xdut.vdet) v(xdut.tap_hi) v(xdut.vcmp)
destroy all
alter vrs dc = 1.4
dc vrail 0.70 1.55 2m
wrdata detect_1v20.txt v(xdut.vdet) v(xdut.tap_hi) v(xdut.vcmp)
.endc
