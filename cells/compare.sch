v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked compare inverter with gain stage}
T {The compare pair stays biased; only its output is equalised while EVAL is low,
because switching its supplies kicked VCMP by several mV each strobe} 0 -230 0 0 0.2 0.2 {} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=EVAL}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=VCMP}
C {opin.sym} -400 -120 0 0 {name=p5 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 0 0 0 {name=M4[5:0] l=4.24u w=0.41u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l18 lab=PMID}
C {lab_pin.sym} 640 0 0 0 {name=l19 lab=VCMP}
C {lab_pin.sym} 680 30 0 1 {name=l20 lab=CMP}
C {lab_pin.sym} 680 0 0 1 {name=l21 lab=VDD}
T {Compare PMOS, six matched fingers (10 um2): thick oxide, its threshold drift sets r and the temperature balance; half the search's W and L, since its gate charge kicked VCMP at a rail step and the flag came a strobe late} 690 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -160 0 0 {name=M25[2:0] l=2.19u w=0.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -190 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 640 -160 0 0 {name=l101 lab=VCMP}
C {lab_pin.sym} 680 -130 0 1 {name=l102 lab=PMID}
C {lab_pin.sym} 680 -160 0 1 {name=l103 lab=VDD}
T {Compare PMOS, thin-oxide half in series, three fingers (2.1 um2): its ss shift and small drift trim the trip's corner and temperature balance; the same W/L as six fingers of twice the length, since at 15 fF/um2 its gate coupled VCMP and PMID to the rail and a 1 ns rail edge was latched a strobe late} 690 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -160 0 0 {name=M26 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -190 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 860 -160 0 0 {name=l111 lab=CMP}
C {lab_pin.sym} 900 -130 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 900 -160 0 1 {name=l113 lab=VDD}
T {CMP held to the rail: an inverted PMOS, about 120 fF from CMP to VDD, so that the equalised CMP moves with the gain inverter's threshold at a rail step; with CMP held to VSS alone a 1 ns rail edge just before EVAL rose was latched a strobe late} 910 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M5[23:0] l=0.97u w=0.49u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l22 lab=CMP}
C {lab_pin.sym} 860 0 0 0 {name=l23 lab=VCMP}
C {lab_pin.sym} 900 30 0 1 {name=l24 lab=NSRC}
C {lab_pin.sym} 900 0 0 1 {name=l25 lab=VSS}
T {Compare NMOS, 24 matched fingers (11 um2): short, so its gm is large and the degeneration below sets the branch; narrow, so its corner shift cancels the diode's} 910 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RS w=1e-6 l=6.88e-6 model=rppd body=VSS spiceprefix=X b=16 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l26 lab=NSRC}
C {lab_pin.sym} 1100 30 0 1 {name=l27 lab=VSS}
T {Source degeneration, 17 segments of 6.88 um, about 30 kOhm: the compare's switching point then rises with the rail about twice as fast against VCMP (S 0.20 and 0.19 against 0.13 and 0.10), which shrinks every term of the trip spread} 1130 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M7 l=4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l31 lab=CMP}
C {lab_pin.sym} 20 190 0 1 {name=l32 lab=VOUT}
C {lab_pin.sym} 20 160 0 1 {name=l33 lab=VDD}
T {Gain inverter: long for gain, and four times the narrowest width, so that while equalised it holds CMP near its threshold against the compare pair's current and settles to a new rail within EVAL's low half; at 0.15 um a step from 1.32 V down to the trip was latched a strobe late} 30 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 160 0 0 {name=M8 l=4u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 130 0 1 {name=l34 lab=VOUT}
C {lab_pin.sym} 200 160 0 0 {name=l35 lab=CMP}
C {lab_pin.sym} 240 190 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 240 160 0 1 {name=l37 lab=VSS}
T {Gain inverter} 250 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 160 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 130 0 1 {name=l38 lab=CMP}
C {lab_pin.sym} 420 160 0 0 {name=l39 lab=EQ}
C {lab_pin.sym} 460 190 0 1 {name=l40 lab=VOUT}
C {lab_pin.sym} 460 160 0 1 {name=l41 lab=VSS}
T {Equaliser: holds CMP at the gain inverter's threshold between decisions} 470 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 160 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 130 0 1 {name=l42 lab=CMP}
C {lab_pin.sym} 640 160 0 0 {name=l43 lab=EQ_B}
C {lab_pin.sym} 680 190 0 1 {name=l44 lab=VOUT}
C {lab_pin.sym} 680 160 0 1 {name=l45 lab=VDD}
T {Equaliser, PMOS half} 690 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 160 0 0 {name=M11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 860 160 0 0 {name=l47 lab=EVAL}
C {lab_pin.sym} 900 190 0 1 {name=l48 lab=DLY1}
C {lab_pin.sym} 900 160 0 1 {name=l49 lab=VDD}
T {Delay stage: long channel for at least 1 ns at ff and 125 C} 910 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=M12 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l50 lab=DLY1}
C {lab_pin.sym} 1080 160 0 0 {name=l51 lab=EVAL}
C {lab_pin.sym} 1120 190 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1120 160 0 1 {name=l53 lab=VSS}
T {Delay stage} 1130 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l55 lab=DLY1}
C {lab_pin.sym} 20 350 0 1 {name=l56 lab=DLY2}
C {lab_pin.sym} 20 320 0 1 {name=l57 lab=VDD}
T {Delay stage: long channel for at least 1 ns at ff and 125 C} 30 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 320 0 0 {name=M14 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 290 0 1 {name=l58 lab=DLY2}
C {lab_pin.sym} 200 320 0 0 {name=l59 lab=DLY1}
C {lab_pin.sym} 240 350 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 240 320 0 1 {name=l61 lab=VSS}
T {Delay stage} 250 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 320 0 0 {name=M15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 420 320 0 0 {name=l63 lab=DLY2}
C {lab_pin.sym} 460 350 0 1 {name=l64 lab=DLY3}
C {lab_pin.sym} 460 320 0 1 {name=l65 lab=VDD}
T {Delay stage: long channel for at least 1 ns at ff and 125 C} 470 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 320 0 0 {name=M16 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 290 0 1 {name=l66 lab=DLY3}
C {lab_pin.sym} 640 320 0 0 {name=l67 lab=DLY2}
C {lab_pin.sym} 680 350 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 680 320 0 1 {name=l69 lab=VSS}
T {Delay stage} 690 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=M17 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 290 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 860 320 0 0 {name=l71 lab=DLY3}
C {lab_pin.sym} 900 350 0 1 {name=l72 lab=DLY4}
C {lab_pin.sym} 900 320 0 1 {name=l73 lab=VDD}
T {Delay stage: long channel for at least 1 ns at ff and 125 C} 910 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=M18 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 1 {name=l74 lab=DLY4}
C {lab_pin.sym} 1080 320 0 0 {name=l75 lab=DLY3}
C {lab_pin.sym} 1120 350 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1120 320 0 1 {name=l77 lab=VSS}
T {Delay stage} 1130 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l79 lab=EVAL}
C {lab_pin.sym} 20 510 0 1 {name=l80 lab=NOR}
C {lab_pin.sym} 20 480 0 1 {name=l81 lab=VDD}
T {NOR of EVAL and its delayed copy: equalise only once both are low} 30 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 480 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 450 0 1 {name=l82 lab=NOR}
C {lab_pin.sym} 200 480 0 0 {name=l83 lab=DLY4}
C {lab_pin.sym} 240 510 0 1 {name=l84 lab=EQ}
C {lab_pin.sym} 240 480 0 1 {name=l85 lab=VDD}
T {NOR, series PMOS} 250 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 480 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 450 0 1 {name=l86 lab=EQ}
C {lab_pin.sym} 420 480 0 0 {name=l87 lab=EVAL}
C {lab_pin.sym} 460 510 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 460 480 0 1 {name=l89 lab=VSS}
T {NOR: EVAL rise ends equalising at once} 470 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 480 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 1 {name=l90 lab=EQ}
C {lab_pin.sym} 640 480 0 0 {name=l91 lab=DLY4}
C {lab_pin.sym} 680 510 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 680 480 0 1 {name=l93 lab=VSS}
T {NOR} 690 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 480 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 450 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 860 480 0 0 {name=l95 lab=EQ}
C {lab_pin.sym} 900 510 0 1 {name=l96 lab=EQ_B}
C {lab_pin.sym} 900 480 0 1 {name=l97 lab=VDD}
T {EQ inverter for the PMOS half} 910 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l98 lab=EQ_B}
C {lab_pin.sym} 1080 480 0 0 {name=l99 lab=EQ}
C {lab_pin.sym} 1120 510 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1120 480 0 1 {name=l101 lab=VSS}
T {EQ inverter} 1130 520 0 0 0.15 0.15 {}
