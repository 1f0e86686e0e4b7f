Latch capture and hold
.param vdd=1.2

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/latch.spice

* Supply the pattern latch on its own
VDD vdd 0 {vdd}
VLATCH vdd_latch 0 {vdd}
VSS vss 0 0

* Drive EVAL at 10 MHz through a kit buffer
VSTROBE strobe_source 0 PULSE(0 {vdd} 5n 200p 200p 49.8n 100n)
RSTROBE strobe_source strobe 2k
XEVALBUFFER eval strobe vdd vss sg13g2_buf_1
XCEVAL eval vss cparasitic C=3f

* Present decisions 1 0 0 1 1 0 1 0, inverted while EVAL is low
VPATTERN pattern_source 0 PWL(0n {vdd} 15n {vdd} 15.5n 0 60n 0 60.5n {vdd} 160n {vdd} 160.5n 0
+ 215n 0 215.5n {vdd} 260n {vdd} 260.5n 0 360n 0 360.5n {vdd} 415n {vdd} 415.5n 0 460n 0
+ 460.5n {vdd} 560n {vdd} 560.5n 0 660n 0 660.5n {vdd} 760n {vdd} 760.5n 0)
RPATTERN pattern_source pattern 2k
XGAIN vout pattern vdd vss sg13g2_inv_1
XCVOUT vout vss cparasitic C=2f

* Load FLAG with the capture flop
XLATCH vdd_latch vss eval vout flag latch
XCFLAG flag vss cparasitic C=5f
XCAPTURE q q_n strobe flag vdd vdd vss sg13g2_dfrbp_1

* Hold VOUT near mid-rail behind a weak gain stage
* The compare's long-channel gain stage is weaker still near its threshold
* (about 20 MOhm at tt), but 1 MOhm lets each level settle within a strobe.
VMID mid_source 0 {vdd/2}
RMID mid_source vout_mid 1meg
XCVOUTMID vout_mid vss cparasitic C=2f
XLATCHMID vdd vss eval vout_mid flag_mid latch
XCFLAGMID flag_mid vss cparasitic C=5f
XCAPTUREMID q_mid q_mid_n strobe flag_mid vdd vdd vss sg13g2_dfrbp_1

* Repeat from a stiff source to separate the kickback
VSTIFF stiff_source 0 {vdd/2}
RSTIFF stiff_source vout_stiff 1k
XCVOUTSTIFF vout_stiff vss cparasitic C=2f
XLATCHSTIFF vdd vss eval vout_stiff flag_stiff latch
XCFLAGSTIFF flag_stiff vss cparasitic C=5f
XCAPTURESTIFF q_stiff q_stiff_n strobe flag_stiff vdd vdd vss sg13g2_dfrbp_1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(eval) v(flag) v(vout_mid) v(flag_mid) v(flag_stiff) i(VLATCH)

* Capture a fixed pattern, each decision held for a whole strobe
tran 100p 860n
let rail = v(vdd)[0]
let half = rail/2
let low = 0.1*rail
let high = 0.9*rail
compose bits values 1 0 0 1 1 0 1 0
let correct = 0
let delay = 0
let k = 0
while k lt 8
  let n = k + 1
  let fall = -1
  meas tran fall when v(eval)=$&half fall=$&n
  if fall lt 0
    echo "capture $&n: no EVAL fall"
    let k = k + 1
    continue
  end
  let from = fall + 10n
  let to = fall + 99n
  if k = 7
    let to = fall + 50n
  end
  let lowest = -1
  let highest = -1
  meas tran lowest min v(flag) from=$&from to=$&to
  meas tran highest max v(flag) from=$&from to=$&to
  let bit = bits[k]
  let ok = 0
  if bit = 1
    if lowest gt high
      let ok = 1
    end
  else
    if highest lt low and highest gt -1
      let ok = 1
    end
  end
  let correct = correct + ok
  if k gt 0
    if bits[k] ne bits[k-1]
      let cross = -1
      meas tran cross when v(flag)=$&half cross=1 from=$&fall
      if cross gt 0
        let edge = cross - fall
        if edge gt delay
          let delay = edge
        end
      else
        let delay = 1
      end
    end
  end
  echo "capture $&n: bit $&bit, flag from $&lowest to $&highest V"
  let k = k + 1
end
let supply = 1
meas tran supply avg i(VLATCH) from=105n to=805n
let supply_ua = -supply*1e6
let delay_ns = delay*1e9
echo "latch.captures = 8"
echo "latch.captures_correct = $&correct"
echo "latch.delay_ns = $&delay_ns"
echo "latch.supply_ua = $&supply_ua"

* Bisect for the balance point of VOUT, timing the slowest resolutions
set below = $&low
set above = $&high
set stiff_below = $&low
set stiff_above = $&high
set settle = 0
set kick = 0
set failures = 0
set runs = 0
repeat 20
  let level = ($below + $above)/2
  let stiff_level = ($stiff_below + $stiff_above)/2
  alter VMID dc = $&level
  alter VSTIFF dc = $&stiff_level
  tran 100p 160n
  let rail = v(vdd)[0]
  let half = rail/2
  let low = 0.1*rail
  let high = 0.9*rail
  let level = ($below + $above)/2
  let stiff_level = ($stiff_below + $stiff_above)/2
  let fall = -1
  meas tran fall when v(eval)=$&half fall=1
  if fall lt 0
    echo "vout $&level V: no EVAL fall"
    let failures = $failures + 1
    set failures = $&failures
    break
  end
  let before = fall - 1n
  let after = fall + 3n
  let hold_from = fall + 10n
  let hold_to = fall + 95n

  * Time the resolution, the last moment FLAG lies between 10% and 90%
  let inband = (v(flag_mid) gt low) * (v(flag_mid) lt high) * (time gt fall) * (time lt hold_to)
  let resolve = vecmax(time * inband) - fall
  if resolve gt $settle
    set settle = $&resolve
  end

  * Measure kickback around the EVAL fall
  let vlow = -1
  let vhigh = -1
  meas tran vlow min v(vout_mid) from=$&before to=$&after
  meas tran vhigh max v(vout_mid) from=$&before to=$&after
  let swing = vhigh - vlow
  if vlow gt 0 and swing gt $kick
    set kick = $&swing
  end

  * Check that each decision is at full level and held
  let lowest = -1
  let highest = -1
  meas tran lowest min v(flag_mid) from=$&hold_from to=$&hold_to
  meas tran highest max v(flag_mid) from=$&hold_from to=$&hold_to
  let resolved = 0
  if lowest gt high
    let resolved = 1
    set above = $&level
  end
  if highest lt low and highest gt -1
    let resolved = 1
    set below = $&level
  end
  let stiff_lowest = -1
  let stiff_highest = -1
  meas tran stiff_lowest min v(flag_stiff) from=$&hold_from to=$&hold_to
  meas tran stiff_highest max v(flag_stiff) from=$&hold_from to=$&hold_to
  let stiff_resolved = 0
  if stiff_lowest gt high
    let stiff_resolved = 1
    set stiff_above = $&stiff_level
  end
  if stiff_highest lt low and stiff_highest gt -1
    let stiff_resolved = 1
    set stiff_below = $&stiff_level
  end
  if stiff_resolved = 0
    let failures = $failures + 1
    set failures = $&failures
  end
  let runs = $runs + 1
  set runs = $&runs
  echo "vout $&level V: flag from $&lowest to $&highest V, resolved after $&resolve s"
  if resolved = 0
    let failures = $failures + 1
    set failures = $&failures
    break
  end
end
let balance = ($below + $above)/2
let stiff_balance = ($stiff_below + $stiff_above)/2
let kick_offset_mv = (balance - stiff_balance)*1000
let settle_ns = $settle*1e9
let kick_mv = $kick*1000
echo "latch.balance_v = $&balance"
echo "latch.midrail_runs = $runs"
echo "latch.midrail_failures = $failures"
echo "latch.midrail_settle_ns = $&settle_ns"
echo "latch.kickback_mv = $&kick_mv"
echo "latch.kickback_offset_mv = $&kick_offset_mv"
.endc
.end
