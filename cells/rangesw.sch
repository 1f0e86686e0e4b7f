v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range switch} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=RSEL}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VDET}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=TAP_HI}
C {opin.sym} -400 -100 0 0 {name=p6 lab=VCMP}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=p8 lab=RSEL}
C {lab_pin.sym} 20 -100 0 1 {name=p9 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=p10 lab=rsel_n}
T {minimum: RSEL moves only
at the start of an evaluation} 120 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p11 lab=rsel_n}
C {lab_pin.sym} -20 100 0 0 {name=p12 lab=RSEL}
C {lab_pin.sym} 20 100 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=p14 lab=VSS}
T {minimum} 120 100 0 0 0.2 0.2 {}

T {VDET to VCMP while RSEL is low} 460 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=p15 lab=VDET}
C {lab_pin.sym} 480 -100 0 0 {name=p16 lab=RSEL}
C {lab_pin.sym} 520 -100 0 1 {name=p17 lab=VDD}
C {lab_pin.sym} 520 -70 0 1 {name=p18 lab=VCMP}
T {minimum L. At 0.5 to 0.7 V both
devices sit near threshold at ss, -40 C,
1.00 V, so 1 um keeps the pair below
250 kOhm there, for 3 fF on VCMP} 640 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=p19 lab=VDET}
C {lab_pin.sym} 480 100 0 0 {name=p20 lab=rsel_n}
C {lab_pin.sym} 520 100 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=p22 lab=VCMP}
T {width equal to MP2, so their
gate charges partly cancel} 640 100 0 0 0.2 0.2 {}

T {TAP_HI to VCMP while RSEL is high} 1160 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=p23 lab=TAP_HI}
C {lab_pin.sym} 1180 -100 0 0 {name=p24 lab=rsel_n}
C {lab_pin.sym} 1220 -100 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=p26 lab=VCMP}
T {as MP2. Off, its gate is at VDD
with both ends near mid-rail, so
it leaks only picoamperes at 125 C} 1340 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=p27 lab=TAP_HI}
C {lab_pin.sym} 1180 100 0 0 {name=p28 lab=RSEL}
C {lab_pin.sym} 1220 100 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 1220 130 0 1 {name=p30 lab=VCMP}
T {as MN2} 1340 100 0 0 0.2 0.2 {}
