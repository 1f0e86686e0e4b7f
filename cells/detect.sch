v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detect stage} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -140 0 0 {name=p4 lab=VDET}
C {opin.sym} -400 -120 0 0 {name=p5 lab=TAP_HI}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=EN_B}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VDD}
T {EN inverter, minimum size} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l10 lab=EN_B}
C {lab_pin.sym} 200 0 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 240 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l13 lab=VSS}
T {EN inverter, minimum size} 250 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=EN_B}
C {lab_pin.sym} 460 30 0 1 {name=l16 lab=TOP}
C {lab_pin.sym} 460 0 0 1 {name=l17 lab=VDD}
T {Header, about 1 kOhm on at 1.0 V, under 1% of the string} 470 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=R1 w=1e-6 l=17.25e-6 model=rppd body=VSS spiceprefix=X b=78 m=1}
C {lab_pin.sym} 660 -30 0 1 {name=l18 lab=TOP}
C {lab_pin.sym} 660 30 0 1 {name=l19 lab=TAP_HI}
T {79 segments of 17.25 um, about 380 kOhm: 2.4 uA at 1.2 V, and the 1.10 V trip} 690 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R2 w=1e-6 l=17.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 1 {name=l20 lab=TAP_HI}
C {lab_pin.sym} 880 30 0 1 {name=l21 lab=VDET}
T {One equal segment: tap fraction 1/80 lifts the trip to 1.20 V} 910 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M4[3:0] l=3.22u w=7.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l22 lab=VDET}
C {lab_pin.sym} 1080 0 0 0 {name=l23 lab=VDET}
C {lab_pin.sym} 1120 30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l25 lab=VSS}
T {Diode, four matched fingers: wide and long for a small corner shift (about +40 mV at ss); W/L 2.4, in weak inversion for a small rppd sensitivity} 1130 40 0 0 0.15 0.15 {}
