Range switch into the compare input
.param vdd=1.2
.param vdet=0.55
.param vtap=0.65

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/rangesw.spice
.include ../cells/compare.spice
.include ../cells/latch.spice

* Supply the switch on its own
VDD vdd 0 {vdd}
VSWITCH vdd_switch 0 {vdd}
VSS vss 0 0

* Stand in for the resistor string with 300 kOhm sources
VDETSOURCE vdet_source 0 {vdet}
RDET vdet_source vdet 300k
XCVDET vdet vss cparasitic C=3f
VTAPSOURCE tap_source 0 {vtap}
RTAP tap_source tap_hi 300k
XCTAP tap_hi vss cparasitic C=3f

* Drive EVAL and RSEL through kit buffers, RSEL moving at strobe rises
VSTROBE strobe_source 0 DC 0 PULSE(0 {vdd} 5n 200p 200p 49.8n 100n)
RSTROBE strobe_source strobe 2k
XEVALBUFFER eval strobe vdd vss sg13g2_buf_1
XCEVAL eval vss cparasitic C=3f
VRSEL rsel_source 0 DC 0 PULSE(0 {vdd} 305n 200p 200p 299.8n 1u)
RRSEL rsel_source rsel_in 2k
XRSELBUFFER rsel rsel_in vdd vss sg13g2_buf_1
XCRSEL rsel vss cparasitic C=5f

* Load the switch with the compare stage and the latch
XSWITCH vdd_switch vss rsel vdet tap_hi vcmp rangesw
XCOMPARE vdd vss eval vcmp vout compare
XLATCH vdd vss eval vout flag latch
XCFLAG flag vss cparasitic C=5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(eval) v(rsel) v(vcmp) v(vdet) v(tap_hi) v(vdet_source) v(tap_source) i(VSWITCH)

* Find the static error from leakage alone, EVAL low
op
let leak = (v(vcmp) - v(vdet_source))*1e6
set low_leak = $&leak
let rail = v(vdd)
alter VRSEL dc = $&rail
op
let leak = (v(vcmp) - v(tap_source))*1e6
set high_leak = $&leak
alter VRSEL dc = 0
echo "rangesw.leak_low_uv = $low_leak"
echo "rangesw.leak_high_uv = $high_leak"

* Change the range twice, each time at a strobe rise
tran 100p 905n
let rail = v(vdd)[0]
let half = rail/2
let vdet_open = v(vdet_source)[0]
let vtap_open = v(tap_source)[0]

* Take the error 0.5 ns before each decision, against the unloaded node
let k = 0
let settle_high = -1
let settle_low = -1
while k lt 9
  let n = k + 1
  let fall = -1
  meas tran fall when v(eval)=$&half fall=$&n
  if fall gt 0
    let before = fall - 0.5n
    let sample = -1
    meas tran sample find v(vcmp) at=$&before
    let target = vdet_open
    if fall gt 305n and fall lt 605n
      let target = vtap_open
    end
    let error = (sample - target)*1000
    echo "decision $&n at $&fall s: error $&error mV"
    if k = 2
      let error_low = error
    end
    if k = 3
      let first_high = error
    end
    if k = 5
      let error_high = error
    end
    if k = 6
      let first_low = error
    end
    if k = 8
      let last_low = error
    end
  end
  let k = k + 1
end

* Time the settling to 1 mV after each change, within its first evaluation
let away_high = abs(v(vcmp) - vtap_open) gt 1e-3
let away_low = abs(v(vcmp) - vdet_open) gt 1e-3
let late_high = vecmax(time * away_high * (time gt 305n) * (time lt 354n)) - 305n
let late_low = vecmax(time * away_low * (time gt 605n) * (time lt 654n)) - 605n
let settle_high_ns = late_high*1e9
let settle_low_ns = late_low*1e9

* Average the switch supply, its RSEL inverter only
let supply = 1
meas tran supply avg i(VSWITCH) from=5n to=905n
let supply_ua = -supply*1e6

echo "rangesw.error_low_mv = $&error_low"
echo "rangesw.error_high_mv = $&error_high"
echo "rangesw.first_error_high_mv = $&first_high"
echo "rangesw.first_error_low_mv = $&first_low"
echo "rangesw.settle_high_ns = $&settle_high_ns"
echo "rangesw.settle_low_ns = $&settle_low_ns"
echo "rangesw.supply_ua = $&supply_ua"
.endc
.end
