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

* Detect stage and range switch, loaded by the compare stage
xdetect vdd 0 en vdet tap_hi detect
xrange vdd 0 rsel vdet tap_hi vcmp rangesw
xcompare vdd 0 eval vcmp vout compare

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vdet) v(tap_hi) v(vcmp)

* Sweep the rail at each setting
* The range reaches well below and above the trips, since the offset runs
* move the detect stage's own rail by about four times the distance between
* their held rail and the trip.
dc vrail 0.70 1.55 2m
wrdata detect_1v10.txt v(vdet) v(tap_hi) v(vcmp)
destroy all
alter vrs dc = 1.4
dc vrail 0.70 1.55 2m
wrdata detect_1v20.txt v(vdet) v(tap_hi) v(vcmp)
.endc
