* Device corner and temperature shifts
* Typed out by scripts/devices_deck.py; run with make devices.
* Threshold by constant current (100 nA x W/L) at |Vds| = 50 mV; beta from
* the peak linear-region transconductance (beta = gm_max / |Vds|).
* The gate starts 0.4 V beyond off: narrow sg13_lv NMOS at ff and 125 C
* pass the threshold current below 0 V. A failed measure prints 99 V.

.param vds=0.05

* lv_nmos: sg13_lv_nmos, W = 1 um
vgn gn 0 0
vdn dn 0 {vds}
vn1 dn dn1 0
xn1 dn1 gn 0 0 sg13_lv_nmos w=1u l=0.13u
vn2 dn dn2 0
xn2 dn2 gn 0 0 sg13_lv_nmos w=1u l=0.5u
vn3 dn dn3 0
xn3 dn3 gn 0 0 sg13_lv_nmos w=1u l=1u
vn4 dn dn4 0
xn4 dn4 gn 0 0 sg13_lv_nmos w=1u l=3u
vn5 dn dn5 0
xn5 dn5 gn 0 0 sg13_lv_nmos w=1u l=10u

* lv_nmos_wide: sg13_lv_nmos, W = 10 um
vgv gv 0 0
vdv dv 0 {vds}
vv1 dv dv1 0
xv1 dv1 gv 0 0 sg13_lv_nmos w=10u l=0.5u
vv2 dv dv2 0
xv2 dv2 gv 0 0 sg13_lv_nmos w=10u l=1u
vv3 dv dv3 0
xv3 dv3 gv 0 0 sg13_lv_nmos w=10u l=2u
vv4 dv dv4 0
xv4 dv4 gv 0 0 sg13_lv_nmos w=10u l=5u
vv5 dv dv5 0
xv5 dv5 gv 0 0 sg13_lv_nmos w=10u l=10u

* lv_nmos_narrow: sg13_lv_nmos, W = 0.15 um
vgw gw 0 0
vdw dw 0 {vds}
vw1 dw dw1 0
xw1 dw1 gw 0 0 sg13_lv_nmos w=0.15u l=0.13u
vw2 dw dw2 0
xw2 dw2 gw 0 0 sg13_lv_nmos w=0.15u l=0.3u
vw3 dw dw3 0
xw3 dw3 gw 0 0 sg13_lv_nmos w=0.15u l=0.5u
vw4 dw dw4 0
xw4 dw4 gw 0 0 sg13_lv_nmos w=0.15u l=0.7u
vw5 dw dw5 0
xw5 dw5 gw 0 0 sg13_lv_nmos w=0.15u l=1u
vw6 dw dw6 0
xw6 dw6 gw 0 0 sg13_lv_nmos w=0.15u l=2u
vw7 dw dw7 0
xw7 dw7 gw 0 0 sg13_lv_nmos w=0.15u l=5u
vw8 dw dw8 0
xw8 dw8 gw 0 0 sg13_lv_nmos w=0.15u l=10u

* lv_pmos: sg13_lv_pmos, W = 1 um
vgp gp 0 0
vdp dp 0 {-vds}
vp1 dp dp1 0
xp1 dp1 gp 0 0 sg13_lv_pmos w=1u l=0.13u
vp2 dp dp2 0
xp2 dp2 gp 0 0 sg13_lv_pmos w=1u l=0.5u
vp3 dp dp3 0
xp3 dp3 gp 0 0 sg13_lv_pmos w=1u l=1u
vp4 dp dp4 0
xp4 dp4 gp 0 0 sg13_lv_pmos w=1u l=3u
vp5 dp dp5 0
xp5 dp5 gp 0 0 sg13_lv_pmos w=1u l=10u

* lv_pmos_narrow: sg13_lv_pmos, W = 0.15 um
vgq gq 0 0
vdq dq 0 {-vds}
vq1 dq dq1 0
xq1 dq1 gq 0 0 sg13_lv_pmos w=0.15u l=0.5u
vq2 dq dq2 0
xq2 dq2 gq 0 0 sg13_lv_pmos w=0.15u l=1u
vq3 dq dq3 0
xq3 dq3 gq 0 0 sg13_lv_pmos w=0.15u l=2u
vq4 dq dq4 0
xq4 dq4 gq 0 0 sg13_lv_pmos w=0.15u l=5u

* hv_nmos: sg13_hv_nmos, W = 1 um
vgh gh 0 0
vdh dh 0 {vds}
vh1 dh dh1 0
xh1 dh1 gh 0 0 sg13_hv_nmos w=1u l=0.45u
vh2 dh dh2 0
xh2 dh2 gh 0 0 sg13_hv_nmos w=1u l=0.5u
vh3 dh dh3 0
xh3 dh3 gh 0 0 sg13_hv_nmos w=1u l=1u
vh4 dh dh4 0
xh4 dh4 gh 0 0 sg13_hv_nmos w=1u l=3u
vh5 dh dh5 0
xh5 dh5 gh 0 0 sg13_hv_nmos w=1u l=10u

* hv_pmos: sg13_hv_pmos, W = 1 um
vgk gk 0 0
vdk dk 0 {-vds}
vk1 dk dk1 0
xk1 dk1 gk 0 0 sg13_hv_pmos w=1u l=0.4u
vk2 dk dk2 0
xk2 dk2 gk 0 0 sg13_hv_pmos w=1u l=0.5u
vk3 dk dk3 0
xk3 dk3 gk 0 0 sg13_hv_pmos w=1u l=1u
vk4 dk dk4 0
xk4 dk4 gk 0 0 sg13_hv_pmos w=1u l=3u
vk5 dk dk5 0
xk5 dk5 gk 0 0 sg13_hv_pmos w=1u l=10u

* hv_pmos_narrow: sg13_hv_pmos, W = 0.3 um
vgj gj 0 0
vdj dj 0 {-vds}
vj1 dj dj1 0
xj1 dj1 gj 0 0 sg13_hv_pmos w=0.3u l=0.5u
vj2 dj dj2 0
xj2 dj2 gj 0 0 sg13_hv_pmos w=0.3u l=1u
vj3 dj dj3 0
xj3 dj3 gj 0 0 sg13_hv_pmos w=0.3u l=2u
vj4 dj dj4 0
xj4 dj4 gj 0 0 sg13_hv_pmos w=0.3u l=5u

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  dc vgn -0.4 1.6 0.002
  let id = abs(i(vn1))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gn) when id=7.69231e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos 0.13 $celsius $&threshold $&beta"
  let id = abs(i(vn2))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gn) when id=2e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos 0.5 $celsius $&threshold $&beta"
  let id = abs(i(vn3))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gn) when id=1e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos 1 $celsius $&threshold $&beta"
  let id = abs(i(vn4))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gn) when id=3.33333e-08 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos 3 $celsius $&threshold $&beta"
  let id = abs(i(vn5))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gn) when id=1e-08 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos 10 $celsius $&threshold $&beta"
  destroy all
  dc vgv -0.4 1.6 0.002
  let id = abs(i(vv1))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gv) when id=2e-06 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_wide 0.5 $celsius $&threshold $&beta"
  let id = abs(i(vv2))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gv) when id=1e-06 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_wide 1 $celsius $&threshold $&beta"
  let id = abs(i(vv3))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gv) when id=5e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_wide 2 $celsius $&threshold $&beta"
  let id = abs(i(vv4))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gv) when id=2e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_wide 5 $celsius $&threshold $&beta"
  let id = abs(i(vv5))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gv) when id=1e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_wide 10 $celsius $&threshold $&beta"
  destroy all
  dc vgw -0.4 1.6 0.002
  let id = abs(i(vw1))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gw) when id=1.15385e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_narrow 0.13 $celsius $&threshold $&beta"
  let id = abs(i(vw2))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gw) when id=5e-08 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_narrow 0.3 $celsius $&threshold $&beta"
  let id = abs(i(vw3))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gw) when id=3e-08 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_narrow 0.5 $celsius $&threshold $&beta"
  let id = abs(i(vw4))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gw) when id=2.14286e-08 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_narrow 0.7 $celsius $&threshold $&beta"
  let id = abs(i(vw5))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gw) when id=1.5e-08 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_narrow 1 $celsius $&threshold $&beta"
  let id = abs(i(vw6))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gw) when id=7.5e-09 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_narrow 2 $celsius $&threshold $&beta"
  let id = abs(i(vw7))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gw) when id=3e-09 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_narrow 5 $celsius $&threshold $&beta"
  let id = abs(i(vw8))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gw) when id=1.5e-09 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row lv_nmos_narrow 10 $celsius $&threshold $&beta"
  destroy all
  dc vgp 0.4 -1.6 -0.002
  let id = abs(i(vp1))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gp) when id=7.69231e-07 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row lv_pmos 0.13 $celsius $&threshold $&beta"
  let id = abs(i(vp2))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gp) when id=2e-07 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row lv_pmos 0.5 $celsius $&threshold $&beta"
  let id = abs(i(vp3))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gp) when id=1e-07 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row lv_pmos 1 $celsius $&threshold $&beta"
  let id = abs(i(vp4))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gp) when id=3.33333e-08 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row lv_pmos 3 $celsius $&threshold $&beta"
  let id = abs(i(vp5))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gp) when id=1e-08 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row lv_pmos 10 $celsius $&threshold $&beta"
  destroy all
  dc vgq 0.4 -1.6 -0.002
  let id = abs(i(vq1))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gq) when id=3e-08 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row lv_pmos_narrow 0.5 $celsius $&threshold $&beta"
  let id = abs(i(vq2))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gq) when id=1.5e-08 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row lv_pmos_narrow 1 $celsius $&threshold $&beta"
  let id = abs(i(vq3))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gq) when id=7.5e-09 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row lv_pmos_narrow 2 $celsius $&threshold $&beta"
  let id = abs(i(vq4))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gq) when id=3e-09 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row lv_pmos_narrow 5 $celsius $&threshold $&beta"
  destroy all
  dc vgh -0.4 1.6 0.002
  let id = abs(i(vh1))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gh) when id=2.22222e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row hv_nmos 0.45 $celsius $&threshold $&beta"
  let id = abs(i(vh2))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gh) when id=2e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row hv_nmos 0.5 $celsius $&threshold $&beta"
  let id = abs(i(vh3))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gh) when id=1e-07 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row hv_nmos 1 $celsius $&threshold $&beta"
  let id = abs(i(vh4))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gh) when id=3.33333e-08 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row hv_nmos 3 $celsius $&threshold $&beta"
  let id = abs(i(vh5))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gh) when id=1e-08 cross=1
  meas dc gmax max gm
  let threshold = vth
  let beta = gmax / 0.05
  echo "row hv_nmos 10 $celsius $&threshold $&beta"
  destroy all
  dc vgk 0.4 -1.6 -0.002
  let id = abs(i(vk1))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gk) when id=2.5e-07 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row hv_pmos 0.4 $celsius $&threshold $&beta"
  let id = abs(i(vk2))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gk) when id=2e-07 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row hv_pmos 0.5 $celsius $&threshold $&beta"
  let id = abs(i(vk3))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gk) when id=1e-07 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row hv_pmos 1 $celsius $&threshold $&beta"
  let id = abs(i(vk4))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gk) when id=3.33333e-08 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row hv_pmos 3 $celsius $&threshold $&beta"
  let id = abs(i(vk5))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gk) when id=1e-08 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row hv_pmos 10 $celsius $&threshold $&beta"
  destroy all
  dc vgj 0.4 -1.6 -0.002
  let id = abs(i(vj1))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gj) when id=6e-08 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row hv_pmos_narrow 0.5 $celsius $&threshold $&beta"
  let id = abs(i(vj2))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gj) when id=3e-08 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row hv_pmos_narrow 1 $celsius $&threshold $&beta"
  let id = abs(i(vj3))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gj) when id=1.5e-08 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row hv_pmos_narrow 2 $celsius $&threshold $&beta"
  let id = abs(i(vj4))
  let gm = abs(deriv(id))
  let vth = 99
  let gmax = 0
  meas dc vth find v(gj) when id=6e-09 cross=1
  meas dc gmax max gm
  let threshold = -vth
  let beta = gmax / 0.05
  echo "row hv_pmos_narrow 5 $celsius $&threshold $&beta"
  destroy all
end
.endc
.end
