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
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=R1 w=1e-6 l=15.58e-6 model=rppd body=VSS spiceprefix=X b=89 m=1}
C {lab_pin.sym} 660 -30 0 1 {name=l18 lab=TOP}
C {lab_pin.sym} 660 30 0 1 {name=l19 lab=TAP_HI}
T {90 segments of 15.58 um, about 365 kOhm: 2.1 uA at 1.2 V; its length centres the 1.10 V trips} 690 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R2 w=1e-6 l=13.94e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 880 -30 0 1 {name=l20 lab=TAP_HI}
C {lab_pin.sym} 880 30 0 1 {name=l21 lab=VDET}
T {Tap, about 2% of the string: lifts the trip to 1.20 V; two 13.94 um segments, folded so that it fits beside the string's top row; its length centres the 1.20 V trips} 910 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M4[3:0] l=7.38u w=7.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l22 lab=VDET}
C {lab_pin.sym} 1080 0 0 0 {name=l23 lab=VDET}
C {lab_pin.sym} 1120 30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l25 lab=VSS}
T {Diode, four matched fingers of 7.8/7.38 um (230 um2): four, not the search's five, so each common-centroid half holds two between its dummies (the finger width moves the threshold, so it stays 7.8 um); W/L 4.2 sets the overdrive that the degenerated compare NMOS tracks over temperature} 1130 40 0 0 0.15 0.15 {}
