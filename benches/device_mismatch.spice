* Device threshold and beta mismatch
* Run with make mismatch: once at mos_tt for the width and length
* sensitivities, then once per seed at mos_tt_mismatch.
* Each flavour has its device at the checked size (suffix 0) and four
* copies 10 nm wider, narrower, longer and shorter (suffixes 1 to 4).
* Every gate sweep is written to a file; scripts/device_mismatch.py takes
* the threshold by linear extrapolation from the peak transconductance,
* which a pure mobility factor does not move.

.param vds=0.05

* lv_nmos: sg13_lv_nmos, W = 0.15 um, L = 0.5 um
vgn gn 0 0
vdn dn 0 {vds}
vn0 dn dn0 0
xn0 dn0 gn 0 0 sg13_lv_nmos w=0.15u l=0.5u
vn1 dn dn1 0
xn1 dn1 gn 0 0 sg13_lv_nmos w=0.16u l=0.5u
vn2 dn dn2 0
xn2 dn2 gn 0 0 sg13_lv_nmos w=0.14u l=0.5u
vn3 dn dn3 0
xn3 dn3 gn 0 0 sg13_lv_nmos w=0.15u l=0.51u
vn4 dn dn4 0
xn4 dn4 gn 0 0 sg13_lv_nmos w=0.15u l=0.49u

* lv_pmos: sg13_lv_pmos, W = 0.15 um, L = 1 um
vgp gp 0 0
vdp dp 0 {-vds}
vp0 dp dp0 0
xp0 dp0 gp 0 0 sg13_lv_pmos w=0.15u l=1u
vp1 dp dp1 0
xp1 dp1 gp 0 0 sg13_lv_pmos w=0.16u l=1u
vp2 dp dp2 0
xp2 dp2 gp 0 0 sg13_lv_pmos w=0.14u l=1u
vp3 dp dp3 0
xp3 dp3 gp 0 0 sg13_lv_pmos w=0.15u l=1.01u
vp4 dp dp4 0
xp4 dp4 gp 0 0 sg13_lv_pmos w=0.15u l=0.99u

* hv_pmos: sg13_hv_pmos, W = 0.3 um, L = 2 um
vgk gk 0 0
vdk dk 0 {-vds}
vk0 dk dk0 0
xk0 dk0 gk 0 0 sg13_hv_pmos w=0.3u l=2u
vk1 dk dk1 0
xk1 dk1 gk 0 0 sg13_hv_pmos w=0.31u l=2u
vk2 dk dk2 0
xk2 dk2 gk 0 0 sg13_hv_pmos w=0.29u l=2u
vk3 dk dk3 0
xk3 dk3 gk 0 0 sg13_hv_pmos w=0.3u l=2.01u
vk4 dk dk4 0
xk4 dk4 gk 0 0 sg13_hv_pmos w=0.3u l=1.99u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=27
dc vgn 0 1.6 0.002
wrdata lv_nmos.data v(gn) i(vn0) i(vn1) i(vn2) i(vn3) i(vn4)
dc vgp 0 -1.6 -0.002
wrdata lv_pmos.data v(gp) i(vp0) i(vp1) i(vp2) i(vp3) i(vp4)
dc vgk 0 -1.6 -0.002
wrdata hv_pmos.data v(gk) i(vk0) i(vk1) i(vk2) i(vk3) i(vk4)
.endc
.end
