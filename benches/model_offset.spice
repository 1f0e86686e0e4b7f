* Maytrip model: clocked offset of compare and latch at a held rail

.param logic_high=1.4
.param rail=1.1
.param inject=0.2
.param switch_point=0.2
.param range_sel=0
.csparam static_switch={switch_point}

* Held rail with its decoupling
vrail rail_source 0 dc {rail}
rrail rail_source vdd 2
xdecap vdd 0 cparasitic C=1p

* Controls through kit buffers, EVAL as in the trip search
ven en_source 0 dc {logic_high}
vrs rsel_source 0 dc {range_sel*logic_high}
vev eval_source 0 dc {logic_high} pulse(0 {logic_high} 50n 0.2n 0.2n 49.8n 100n)
xen en en_source vdd 0 sg13g2_buf_1
xrsel rsel rsel_source vdd 0 sg13g2_buf_1
xeval eval eval_source vdd 0 sg13g2_buf_2

* Detector core with VCMP brought out, FLAG into the sequencer's input buffer
* A small current through a 100 kOhm rppd moves VCMP off its own level at
* the held rail, about a tenth of the injecting source's change, so the
* compare's kickback still sees the detect node's own impedance.
vinject inject_source 0 dc {inject}
xinject inject_source vcmp 0 rppd w=1e-6 l=384.6e-6 b=0
xdut vdd 0 en eval rsel flag vcmp detector_vcmp
xload flag_seen flag vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(flag) v(vcmp) v(xdut.vout)

* Injection at which the static VCMP meets the compare's switching point
* at the held rail
dc vinject -1.5 2.0 5m
let margin = v(vcmp) - static_switch
meas dc center when margin=0 cross=1
let low = center - 0.04
let high = center + 0.04
set low = "$&low"
set high = "$&high"
destroy all

* Bisect the injection at which the second latched FLAG turns high, the
* trip search's decision
* The injection moves VCMP by about a tenth of its change, so the 80 mV
* bracket spans about 7 mV at VCMP, some ten times the largest clocked
* offset of these runs at the five corners (0.45 mV), and seven probes take
* it to 0.6 mV of injection, about 0.06 mV at VCMP. Where all seven agree, the
* flag's change lies outside the bracket, as in a mismatch sample, whose
* decks each draw their own devices; the bracket then moves by its width
* that way and the seven probes run again, up to eight brackets.
* Each probe prints the static VCMP at its injection, its FLAG, VOUT just
* before the EVAL fall and VOUT at the end of the equalised phase before it.
* The search state lives in shell variables, since destroy clears vectors.
set bracket = 0
set searching = 1
while $searching > 0
  set bracket_low = $low
  set bracket_high = $high
  set sagged_count = 0
  set probe = 0
  while $probe < 7
    let target = ($low + $high) / 2
    set target = "$&target"
    alterparam inject = $target
    reset
    op
    let static = v(vcmp)
    set static = "$&static"
    destroy all
    tran 0.5n 220n 0 0.2n
    meas tran probe_flag find v(flag) at=212n
    meas tran probe_rail find v(vdd) at=212n
    meas tran decision find v(xdut.vout) at=199.9n
    meas tran equalised find v(xdut.vout) at=149n
    let sagged = probe_flag gt probe_rail / 2
    set sagged = "$&sagged"
    echo "probe $probe $static $sagged $&decision $&equalised"
    destroy all
    if $sagged > 0
      set high = $target
      let count = $sagged_count + 1
      set sagged_count = "$&count"
    else
      set low = $target
    end
    let count = $probe + 1
    set probe = "$&count"
  end
  set searching = 0
  if $sagged_count = 0
    set searching = 1
    set low = $bracket_high
    let bound = $bracket_high + 0.08
    set high = "$&bound"
  end
  if $sagged_count = 7
    set searching = 1
    set high = $bracket_low
    let bound = $bracket_low - 0.08
    set low = "$&bound"
  end
  let count = $bracket + 1
  set bracket = "$&count"
  if $bracket >= 8
    set searching = 0
  end
end
.endc
