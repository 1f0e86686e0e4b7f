Maytrip sequencer co-simulation smoke test

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include seq_cosim.spice

.options method=gear reltol=1e-4
.param vdd=1.00

* Compile the logic with make rtl. ngspice lowercases sim_args, so a run by
* hand needs a link named $root to the project's root in its run folder.
.model maytrip_seq_logic d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/maytrip_seq.vvp"]

* Power the rail
vvdd vdd 0 {vdd}
vvss vss 0 0

* Drive the strobe at 10 MHz, rising at 50 ns + k x 100 ns
vstrobe strobe_drive 0 pulse({vdd} 0 50n 200p 200p 49.8n 100n)
xstrobe strobe strobe_drive vdd vss sg13g2_inv_1

* Assert reset, then release it mid-strobe
* Reset falls at 20 ns because the co-simulation misses a reset held low
* from time zero.
vreset reset_drive 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 275n 0 275.2n {vdd})
rreset reset_drive rst_n 1k

* Change flag 5 ns after a strobe fall, as the latch does
vflag flag_drive 0 pwl(0 {vdd}
+ 1005n {vdd} 1005.2n 0 1205n 0 1205.2n {vdd}
+ 1405n {vdd} 1405.2n 0 1505n 0 1505.2n {vdd}
+ 1705n {vdd} 1705.2n 0 1805n 0 1805.2n {vdd}
+ 1905n {vdd} 1905.2n 0 2005n 0 2005.2n {vdd})
rflag flag_drive flag 1k

* Change range 25 ns into an evaluation
vrange range_drive 0 pwl(0 0 1375n 0 1375.2n {vdd} 1875n {vdd} 1875.2n 0)
rrange range_drive range_sel 1k

* Place the sequencer
xseq vdd vss strobe rst_n flag range_sel en eval rsel boost_en maytrip_seq_cosim

* Load outputs with stand-ins for the core and boost inputs
xload_en en_load en vdd vss sg13g2_inv_1
xload_eval1 eval_load1 eval vdd vss sg13g2_inv_1
xload_eval2 eval_load2 eval vdd vss sg13g2_inv_1
xload_eval3 eval_load3 eval vdd vss sg13g2_inv_1
xload_eval4 eval_load4 eval vdd vss sg13g2_inv_1
xload_rsel1 rsel_load1 rsel vdd vss sg13g2_inv_1
xload_rsel2 rsel_load2 rsel vdd vss sg13g2_inv_1
xload_boost boost_load boost_en vdd vss sg13g2_inv_1

.control
set num_threads=1
save strobe en eval rsel boost_en vdd
tran 50p 2200n

* Find the logic threshold
meas tran rail find v(vdd) at=100n
let half = rail / 2

* Time the first enable and evaluation
let en_ns = -1
meas tran en_ns when v(en)=$&half rise=1
let eval_ns = -1
meas tran eval_ns when v(eval)=$&half rise=1
let strobe_ns = -1
meas tran strobe_ns when v(strobe)=$&half rise=7
let eval_high = -1
meas tran eval_high find v(eval) at=675n
let eval_width = -1
meas tran eval_width trig v(eval) val=$&half rise=1 targ v(eval) val=$&half fall=1

* Count evaluation and boost edges
let eval_above = v(eval) gt half
let boost_above = v(boost_en) gt half
let n = length(eval_above)
let eval_rises = nint(mean(eval_above[1,n-1] gt eval_above[0,n-2]) * (n - 1))
let boost_rises = nint(mean(boost_above[1,n-1] gt boost_above[0,n-2]) * (n - 1))
let boost_falls = nint(mean(boost_above[1,n-1] lt boost_above[0,n-2]) * (n - 1))

* Time the boost edges
let boost_rise1_ns = -1
let boost_rise2_ns = -1
let boost_rise3_ns = -1
let boost_fall1_ns = -1
let boost_fall2_ns = -1
if boost_rises >= 1
  let edge = -1
  meas tran edge when v(boost_en)=$&half rise=1
  let boost_rise1_ns = edge * 1e9
end
if boost_rises >= 2
  let edge = -1
  meas tran edge when v(boost_en)=$&half rise=2
  let boost_rise2_ns = edge * 1e9
end
if boost_rises >= 3
  let edge = -1
  meas tran edge when v(boost_en)=$&half rise=3
  let boost_rise3_ns = edge * 1e9
end
if boost_falls >= 1
  let edge = -1
  meas tran edge when v(boost_en)=$&half fall=1
  let boost_fall1_ns = edge * 1e9
end
if boost_falls >= 2
  let edge = -1
  meas tran edge when v(boost_en)=$&half fall=2
  let boost_fall2_ns = edge * 1e9
end

let rsel_rise = -1
meas tran rsel_rise when v(rsel)=$&half rise=1
let rsel_fall = -1
meas tran rsel_fall when v(rsel)=$&half fall=1

* Report figures
if en_ns > 0 & eval_ns > 0 & strobe_ns > 0 & eval_width > 0 & eval_high > 0
  let en_rise_ns = en_ns * 1e9
  let eval_rise_ns = eval_ns * 1e9
  let eval_delay_ps = (eval_ns - strobe_ns) * 1e12
  let eval_width_ns = eval_width * 1e9
  let eval_high_v = eval_high
  echo "en_rise_ns = $&en_rise_ns"
  echo "eval_rise_ns = $&eval_rise_ns"
  echo "eval_delay_ps = $&eval_delay_ps"
  echo "eval_width_ns = $&eval_width_ns"
  echo "eval_high_v = $&eval_high_v"
else
  echo "error: enable or evaluation edge not found"
end
echo "eval_rises = $&eval_rises"
echo "boost_rises = $&boost_rises"
echo "boost_falls = $&boost_falls"
echo "boost_rise1_ns = $&boost_rise1_ns"
echo "boost_rise2_ns = $&boost_rise2_ns"
echo "boost_rise3_ns = $&boost_rise3_ns"
echo "boost_fall1_ns = $&boost_fall1_ns"
echo "boost_fall2_ns = $&boost_fall2_ns"
if rsel_rise > 0 & rsel_fall > 0
  let rsel_rise_ns = rsel_rise * 1e9
  let rsel_fall_ns = rsel_fall * 1e9
  echo "rsel_rise_ns = $&rsel_rise_ns"
  echo "rsel_fall_ns = $&rsel_fall_ns"
else
  echo "error: range edge not found"
end
.endc

.end
