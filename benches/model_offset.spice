* Maytrip model: clocked offset of compare and latch at a held rail

.param logic_high=1.4
.param rail=1.1
.param source_rail=1.1
.param source_center=1.1
.param range_sel=0
.csparam bracket_center={source_center}

* Held rail of compare and latch, with its decoupling
vrail rail_source 0 dc {rail}
rrail rail_source vdd 2
xdecap vdd 0 cparasitic C=1p

* Detect stage and range switch on a rail of their own
* Moving only this rail moves VCMP through its real source impedance, so
* the compare's kickback sees the detect node as in the core.
vsource detect_source 0 dc {source_rail}
rsource detect_source vdd_detect 2
xdecap_detect vdd_detect 0 cparasitic C=1p
ven en_source 0 dc {logic_high}
vrs rsel_source 0 dc {range_sel*logic_high}
xen en en_source vdd_detect 0 sg13g2_buf_1
xrsel rsel rsel_source vdd_detect 0 sg13g2_buf_1
xdetect vdd_detect 0 en vdet tap_hi detect
xrange vdd_detect 0 rsel vdet tap_hi vcmp rangesw

* EVAL through a kit buffer, as in the trip search
vev eval_source 0 dc {logic_high} pulse(0 {logic_high} 50n 0.2n 0.2n 49.8n 100n)
xeval eval eval_source vdd 0 sg13g2_buf_2

* Compare and latch, FLAG loaded by the sequencer's input buffer
xcompare vdd 0 eval vcmp vout compare
xlatch vdd 0 eval vout flag latch
xload flag_seen flag vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(flag) v(vout)

* Bisect the detect rail at which the second latched FLAG turns high, the
* trip search's decision
* The detect rail moves VCMP by about 0.04 V/V, so the 80 mV bracket spans
* about 3 mV at VCMP, five times the largest clocked offset of the extracted
* trip runs (0.3 mV), and seven probes take it to 0.6 mV of detect rail,
* about 0.03 mV at VCMP. Where all seven agree, the flag's change lies
* outside the bracket, as in a mismatch sample, whose decks each draw their
* own devices; the bracket then moves by its width that way and the seven
* probes run again, up to eight brackets.
* Each probe prints its FLAG, VOUT just before the EVAL fall and VOUT at the
* end of the equalised phase before it.
let low = bracket_center - 0.04
let high = bracket_center + 0.04
set low = "$&low"
set high = "$&high"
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
    alterparam source_rail = $target
    reset
    tran 0.5n 220n 0 0.2n
    meas tran probe_flag find v(flag) at=212n
    meas tran probe_rail find v(vdd) at=212n
    meas tran decision find v(vout) at=199.9n
    meas tran equalised find v(vout) at=149n
    let sagged = probe_flag gt probe_rail / 2
    set sagged = "$&sagged"
    echo "probe $probe $target $sagged $&decision $&equalised"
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
