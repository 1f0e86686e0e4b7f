* Wordline boost stage alone: boosted wordline level on a 16-cell row

* models and cells for running by hand
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include ../cells/wlboost.spice
.include sram_row16.spice

.param vdd=1.08
.param edge=0.2n

* supply
vdd vdd 0 {vdd}

* wordline pulses, 10 ns each: pulse 0 plain and writing, pulse 1 boosted and reading
vwl wl_src 0 pwl(0 0
+ 50n 0 {50n+edge} {vdd} 60n {vdd} {60n+edge} 0
+ 150n 0 {150n+edge} {vdd} 160n {vdd} {160n+edge} 0)

* boost enable: low through pulse 0, high from the idle before pulse 1, so
* the stage's latch takes it while it is transparent
vbe be_src 0 pwl(0 0 100n 0 {100n+edge} {vdd})

* write enable over pulse 0 alone, so pulse 1 reads a known pattern, as the
* boost bench's reference pulse does
vwe we_src 0 pwl(0 0 45n 0 {45n+edge} {vdd} 65n {vdd} {65n+edge} 0)
vd d_src 0 {vdd}

* input buffers: real edges from kit cells
xbwl wl_in wl_src vdd 0 sg13g2_buf_1
xbbe boost_en be_src vdd 0 sg13g2_buf_1
xbwe we we_src vdd 0 sg13g2_buf_1
xbd d d_src vdd 0 sg13g2_buf_1

* bit-line precharge, off from the wordline rise until about 2 ns after its fall
xpd1 pre_d1 wl_in vdd 0 sg13g2_dlygate4sd3_1
xpd2 pre_d2 pre_d1 vdd 0 sg13g2_dlygate4sd3_1
xpd3 pre_d3 pre_d2 vdd 0 sg13g2_dlygate4sd3_1
xpd4 pre_d4 pre_d3 vdd 0 sg13g2_dlygate4sd3_1
xpre pre_n wl_in pre_d4 vdd 0 sg13g2_or2_1

* boost stage and its row
xdut vdd 0 wl_in boost_en wl wlboost
xrow wl vdd 0 pre_n we d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram_row16

* The plain Newton start takes the lv models at ss and -40 C to NaN, so go straight to gmin stepping.
.options method=gear reltol=1e-4 noopiter

.control
set num_threads=1
save v(vdd) v(wl_in) v(wl)
* steps of 50 ps at most: at 0.1 ns ngspice stopped on a timestep too small
* at ff and 125 C on the extracted stage
tran 0.05n 200n

* WL's mean over the boosted pulse's last 2 ns, as the boost bench's wl_high
meas tran rail find v(vdd) at=10n
let half = rail / 2
let rise_boosted = -1
let high_mean = -1
meas tran rise_boosted when v(wl_in)=half rise=2
let from = rise_boosted + 8n
let to = rise_boosted + 10n
meas tran high_mean avg v(wl) from=$&from to=$&to
if high_mean gt 0.5
  echo "wl_high_v = $&high_mean"
end
.endc
.end
