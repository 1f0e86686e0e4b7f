* Maytrip model: wordline boost ratio at one held rail

.param rail=1.08
.param edge=0.2n

* Rail through its source impedance, with its decoupling
vrail rail_source 0 dc {rail}
rrail rail_source vdd 2
xdecap vdd 0 cparasitic C=1p

* One 10 ns wordline pulse, read, with the boost enabled throughout
* BOOST_EN is high before the pulse, so the stage's latch holds it boosted.
vwl wl_source 0 pwl(0 0 5n 0 {5n+edge} {rail} 15n {rail} {15n+edge} 0)
vbe be_source 0 dc {rail}
vwe we_source 0 dc 0
vd d_source 0 dc {rail}

* Controls through kit buffers
xbwl wl_in wl_source vdd 0 sg13g2_buf_1
xbbe boost_en be_source vdd 0 sg13g2_buf_1
xbwe we we_source vdd 0 sg13g2_buf_1
xbd d d_source vdd 0 sg13g2_buf_1

* Bit-line precharge, off from the wordline rise until about 2 ns after its fall
xpd1 pre_d1 wl_in vdd 0 sg13g2_dlygate4sd3_1
xpd2 pre_d2 pre_d1 vdd 0 sg13g2_dlygate4sd3_1
xpd3 pre_d3 pre_d2 vdd 0 sg13g2_dlygate4sd3_1
xpd4 pre_d4 pre_d3 vdd 0 sg13g2_dlygate4sd3_1
xpre pre_n wl_in pre_d4 vdd 0 sg13g2_or2_1

* Boost stage and the 16-cell row
.include sram_row16.spice
xdut vdd 0 wl_in boost_en wl wlboost
xrow wl vdd 0 pre_n we d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram_row16

* Stored bits, the pattern that the boost bench writes
* The cells are symmetric, so without a start the operating point can
* leave them at their balance point, which is no read load.
.ic v(xrow.xc0.x)={rail} v(xrow.xc0.xb)=0
.ic v(xrow.xc1.xb)={rail} v(xrow.xc1.x)=0
.ic v(xrow.xc2.x)={rail} v(xrow.xc2.xb)=0
.ic v(xrow.xc3.xb)={rail} v(xrow.xc3.x)=0
.ic v(xrow.xc4.x)={rail} v(xrow.xc4.xb)=0
.ic v(xrow.xc5.xb)={rail} v(xrow.xc5.x)=0
.ic v(xrow.xc6.x)={rail} v(xrow.xc6.xb)=0
.ic v(xrow.xc7.xb)={rail} v(xrow.xc7.x)=0
.ic v(xrow.xc8.x)={rail} v(xrow.xc8.xb)=0
.ic v(xrow.xc9.xb)={rail} v(xrow.xc9.x)=0
.ic v(xrow.xc10.x)={rail} v(xrow.xc10.xb)=0
.ic v(xrow.xc11.xb)={rail} v(xrow.xc11.x)=0
.ic v(xrow.xc12.x)={rail} v(xrow.xc12.xb)=0
.ic v(xrow.xc13.xb)={rail} v(xrow.xc13.x)=0
.ic v(xrow.xc14.x)={rail} v(xrow.xc14.xb)=0
.ic v(xrow.xc15.xb)={rail} v(xrow.xc15.x)=0

* The plain Newton start takes the lv models at ss and -40 C to NaN, so go straight to gmin stepping.
.options noopiter

.control
set num_threads=1
save v(vdd) v(wl_in) v(wl)
tran 0.05n 16n 0 0.2n

* Boosted level as the boost bench takes it
* Mean of WL over the last 2 ns of the pulse, from WL_IN's rise at half rail.
meas tran held_rail find v(vdd) at=4n
let half = held_rail / 2
meas tran pulse_rise when v(wl_in)=half rise=1
let from = pulse_rise + 8n
let to = pulse_rise + 10n
meas tran boosted_level avg v(wl) from=$&from to=$&to
let boost_rail = held_rail
let boost_level = boosted_level
set numdgt=9
print boost_rail boost_level
.endc
