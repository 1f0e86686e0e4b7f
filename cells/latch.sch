v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch} 0 -560 0 0 0.4 0.4 {}
T {capture stage, transparent while EVAL is high} 460 -480 0 0 0.25 0.25 {}
T {hold stage, transparent while EVAL is low} 1960 -480 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=EVAL}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VOUT}
C {opin.sym} -400 -140 0 0 {name=p5 lab=FLAG}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p6 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=p7 lab=EVAL}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=p9 lab=eval_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p10 lab=eval_n}
C {lab_pin.sym} -20 100 0 0 {name=p11 lab=EVAL}
C {lab_pin.sym} 20 100 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=p13 lab=VSS}
T {minimum, drives four clock gates} 120 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=p15 lab=VOUT}
C {lab_pin.sym} 520 -300 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 520 -270 0 1 {name=p17 lab=capture_pullup}
T {1 um L: threshold spread and
mid-rail current down; VOUT rests near
the threshold at the 1.20 V setting's trip
(supply 10.16 uA at 0.5 um, 8.83 at 1 um,
tt, WL_IN pulsing, extracted)} 640 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=p18 lab=capture_pullup}
C {lab_pin.sym} 480 -100 0 0 {name=p19 lab=eval_n}
C {lab_pin.sym} 520 -100 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} 520 -70 0 1 {name=p21 lab=capture}
T {minimum clock switch,
least feedthrough} 640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=p22 lab=capture}
C {lab_pin.sym} 480 100 0 0 {name=p23 lab=EVAL}
C {lab_pin.sym} 520 100 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=p25 lab=capture_pulldown}
T {minimum clock switch} 640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN1 l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=p26 lab=capture_pulldown}
C {lab_pin.sym} 480 300 0 0 {name=p27 lab=VOUT}
C {lab_pin.sym} 520 300 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 520 330 0 1 {name=p29 lab=VSS}
T {1 um L, as MP1; 0.9 um keeps the
threshold 1 to 25 mV below the gain
inverter's self-biased output (tt, ss, ff,
-40 to 125 C, 1.02 to 1.28 V); about
11 fF input, twice the 0.5 um one} 640 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=p30 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=p31 lab=capture}
C {lab_pin.sym} 1020 -100 0 1 {name=p32 lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=p33 lab=capture_n}
T {twice minimum in the loop: a
balanced input resolves within 5 ns
at ss, -40 C, 1.00 V (6.2 ns at minimum)} 1140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p34 lab=capture_n}
C {lab_pin.sym} 980 100 0 0 {name=p35 lab=capture}
C {lab_pin.sym} 1020 100 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=p37 lab=VSS}
T {twice minimum, as MP3} 1140 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=p38 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=p39 lab=capture_n}
C {lab_pin.sym} 1520 -300 0 1 {name=p40 lab=VDD}
C {lab_pin.sym} 1520 -270 0 1 {name=p41 lab=restore_pullup}
T {restore, twice minimum as MP3} 1640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=p42 lab=restore_pullup}
C {lab_pin.sym} 1480 -100 0 0 {name=p43 lab=EVAL}
C {lab_pin.sym} 1520 -100 0 1 {name=p44 lab=VDD}
C {lab_pin.sym} 1520 -70 0 1 {name=p45 lab=capture}
T {as MP4, so the clock adds
no resistance to the loop} 1640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=p46 lab=capture}
C {lab_pin.sym} 1480 100 0 0 {name=p47 lab=eval_n}
C {lab_pin.sym} 1520 100 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} 1520 130 0 1 {name=p49 lab=restore_pulldown}
T {as MN4} 1640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=p50 lab=restore_pulldown}
C {lab_pin.sym} 1480 300 0 0 {name=p51 lab=capture_n}
C {lab_pin.sym} 1520 300 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 1520 330 0 1 {name=p53 lab=VSS}
T {restore, twice minimum as MN3} 1640 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=p54 lab=VDD}
C {lab_pin.sym} 1980 -300 0 0 {name=p55 lab=capture_n}
C {lab_pin.sym} 2020 -300 0 1 {name=p56 lab=VDD}
C {lab_pin.sym} 2020 -270 0 1 {name=p57 lab=hold_pullup}
T {minimum: follows a settled
capture stage, and loads capture_n
as the restore loads capture} 2140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=p58 lab=hold_pullup}
C {lab_pin.sym} 1980 -100 0 0 {name=p59 lab=EVAL}
C {lab_pin.sym} 2020 -100 0 1 {name=p60 lab=VDD}
C {lab_pin.sym} 2020 -70 0 1 {name=p61 lab=hold}
T {minimum} 2140 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=p62 lab=hold}
C {lab_pin.sym} 1980 100 0 0 {name=p63 lab=eval_n}
C {lab_pin.sym} 2020 100 0 1 {name=p64 lab=VSS}
C {lab_pin.sym} 2020 130 0 1 {name=p65 lab=hold_pulldown}
T {minimum} 2140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p66 lab=hold_pulldown}
C {lab_pin.sym} 1980 300 0 0 {name=p67 lab=capture_n}
C {lab_pin.sym} 2020 300 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 2020 330 0 1 {name=p69 lab=VSS}
T {minimum} 2140 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=p70 lab=VDD}
C {lab_pin.sym} 2480 -100 0 0 {name=p71 lab=hold}
C {lab_pin.sym} 2520 -100 0 1 {name=p72 lab=VDD}
C {lab_pin.sym} 2520 -70 0 1 {name=p73 lab=hold_n}
T {minimum} 2640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=p74 lab=hold_n}
C {lab_pin.sym} 2480 100 0 0 {name=p75 lab=hold}
C {lab_pin.sym} 2520 100 0 1 {name=p76 lab=VSS}
C {lab_pin.sym} 2520 130 0 1 {name=p77 lab=VSS}
T {minimum} 2640 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=p78 lab=VDD}
C {lab_pin.sym} 2980 -300 0 0 {name=p79 lab=hold_n}
C {lab_pin.sym} 3020 -300 0 1 {name=p80 lab=VDD}
C {lab_pin.sym} 3020 -270 0 1 {name=p81 lab=keep_pullup}
T {minimum keeper, holds FLAG
while EVAL is high} 3140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=p82 lab=keep_pullup}
C {lab_pin.sym} 2980 -100 0 0 {name=p83 lab=eval_n}
C {lab_pin.sym} 3020 -100 0 1 {name=p84 lab=VDD}
C {lab_pin.sym} 3020 -70 0 1 {name=p85 lab=hold}
T {minimum} 3140 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=p86 lab=hold}
C {lab_pin.sym} 2980 100 0 0 {name=p87 lab=EVAL}
C {lab_pin.sym} 3020 100 0 1 {name=p88 lab=VSS}
C {lab_pin.sym} 3020 130 0 1 {name=p89 lab=keep_pulldown}
T {minimum} 3140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=p90 lab=keep_pulldown}
C {lab_pin.sym} 2980 300 0 0 {name=p91 lab=hold_n}
C {lab_pin.sym} 3020 300 0 1 {name=p92 lab=VSS}
C {lab_pin.sym} 3020 330 0 1 {name=p93 lab=VSS}
T {minimum keeper} 3140 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -100 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -130 0 1 {name=p94 lab=VDD}
C {lab_pin.sym} 3480 -100 0 0 {name=p95 lab=hold}
C {lab_pin.sym} 3520 -100 0 1 {name=p96 lab=VDD}
C {lab_pin.sym} 3520 -70 0 1 {name=p97 lab=FLAG}
T {minimum: a flop D pin and
5 fF of wire in 0.3 ns} 3640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 70 0 1 {name=p98 lab=FLAG}
C {lab_pin.sym} 3480 100 0 0 {name=p99 lab=hold}
C {lab_pin.sym} 3520 100 0 1 {name=p100 lab=VSS}
C {lab_pin.sym} 3520 130 0 1 {name=p101 lab=VSS}
T {minimum} 3640 100 0 0 0.2 0.2 {}
