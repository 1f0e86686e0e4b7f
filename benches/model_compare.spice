* Maytrip model: compare switching point against the rail

.param logic_high=1.4

* Rail and controls through kit buffers
* EVAL is held high, so the compare stage stays on as in an evaluation;
* EN is low, so the detect stage is off and the input source alone sets
* VCMP, through the range switch's closed gates into the idle diode.
vrail vdd 0 dc 1.2
ven en_source 0 dc 0
vrs rsel_source 0 dc 0
vev eval_source 0 dc {logic_high}
xen en en_source vdd 0 sg13g2_buf_1
xrsel rsel rsel_source vdd 0 sg13g2_buf_1
xeval eval eval_source vdd 0 sg13g2_buf_2

* Input through one rppd segment of the detect string
vin input_source 0 dc 0.2
xsource input_source vcmp 0 rppd w=1e-6 l=17.25e-6 b=0

* Detector core with VCMP brought out, FLAG into the sequencer's input buffer
xdut vdd 0 en eval rsel flag vcmp detector_vcmp
xload flag_seen flag vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set appendwrite
save v(vdd) v(vcmp) v(xdut.vout) v(xdut.xcompare.cmp)

* Find the switching point at the lowest rail level
* It is where the gain inverter's output meets its input.
alter vrail dc = 0.98
dc vin 0.05 0.45 2m
meas dc coarse when v(xdut.vout)=v(xdut.xcompare.cmp) cross=1
set found = "$&coarse"
set previous = "$&coarse"
destroy all

* Follow it up the rail in 20 mV steps
* A 1.5 mV sweep over 24 mV about the point extrapolated from the last two
* finds it, and a 0.05 mV sweep over 1.6 mV resolves it. The point moves
* about 3.5 mV a step and bends by about 0.1 mV, so both windows hold it
* with room; a point outside either stops the run with a failed measure.
* The lines fitted over 60 mV of rail then take three or four points.
let rail = 0.98
while rail < 1.3405
  let center = 2 * $found - $previous
  let low = center - 0.012
  let high = center + 0.012
  set low = "$&low"
  set high = "$&high"
  set rail_text = "$&rail"
  alter vrail dc = rail
  dc vin $low $high 1.5m
  meas dc coarse when v(xdut.vout)=v(xdut.xcompare.cmp) cross=1
  let low = coarse - 0.0008
  let high = coarse + 0.0008
  set low = "$&low"
  set high = "$&high"
  destroy all
  dc vin $low $high 0.05m
  meas dc fine when v(xdut.vout)=v(xdut.xcompare.cmp) cross=1
  set previous = $found
  set found = "$&fine"
  wrdata compare.txt v(vdd) v(vcmp) v(xdut.vout) v(xdut.xcompare.cmp)
  destroy all
  let rail = $rail_text + 0.02
end
.endc
