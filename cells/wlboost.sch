v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline boost} -600 -800 0 0 0.4 0.4 {}
C {iopin.sym} -640 -720 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -700 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -680 0 0 {name=p3 lab=WL_IN}
C {ipin.sym} -640 -660 0 0 {name=p4 lab=BOOST_EN}
C {opin.sym} -640 -640 0 0 {name=p5 lab=WL}
T {Delay chain} -560 -560 0 0 0.3 0.3 {}
T {dlygate4sd3, 0.25 to 0.6 ns a stage. D2 starts the controls two stages after WL_IN,
so the latch has closed and settled first. D3 to D6 run only for a boosted pulse,
which saves four of the six stages' energy on every plain pulse. WL reaches VDD
before the plate rises: D3 joins BOOSTED to WL, D4 ends the direct drive, D5 ends
the precharge and D6 raises the plate.} -560 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -500 -500 0 0 {name=XU1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 -500 0 0 {name=p6 lab=WL_IN}
C {lab_pin.sym} -460 -500 0 1 {name=p7 lab=D1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -380 -500 0 0 {name=XU2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -420 -500 0 0 {name=p8 lab=D1}
C {lab_pin.sym} -340 -500 0 1 {name=p9 lab=D2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -260 -500 0 0 {name=XU3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -300 -500 0 0 {name=p10 lab=BOOST_START}
C {lab_pin.sym} -220 -500 0 1 {name=p11 lab=D3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -140 -500 0 0 {name=XU4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -180 -500 0 0 {name=p12 lab=D3}
C {lab_pin.sym} -100 -500 0 1 {name=p13 lab=D4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -20 -500 0 0 {name=XU5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -500 0 0 {name=p14 lab=D4}
C {lab_pin.sym} 20 -500 0 1 {name=p15 lab=D5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 -500 0 0 {name=XU6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 -500 0 0 {name=p16 lab=D5}
C {lab_pin.sym} 140 -500 0 1 {name=p17 lab=D6}
T {Decision latch} -560 -410 0 0 0.3 0.3 {}
T {Transparent while WL_IN, D2 and D6 are all low, so it follows BOOST_EN
between pulses and holds it from the WL_IN rise to the end of the pulse,
or of the plate release after a boosted one. MODE alone steers every
control below.} -300 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -480 -350 0 0 {name=XU7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 -390 0 0 {name=p18 lab=WL_IN}
C {lab_pin.sym} -540 -350 0 0 {name=p104 lab=D2}
C {lab_pin.sym} -540 -310 0 0 {name=p19 lab=D6}
C {lab_pin.sym} -420 -350 0 1 {name=p20 lab=OPEN}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} -250 -350 0 0 {name=XU8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -340 -370 0 0 {name=p21 lab=OPEN}
C {lab_pin.sym} -340 -330 0 0 {name=p22 lab=BOOST_EN}
C {lab_pin.sym} -160 -370 0 1 {name=p23 lab=MODE}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 -350 0 0 {name=XU17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 -370 0 0 {name=p105 lab=D2}
C {lab_pin.sym} 140 -330 0 0 {name=p106 lab=MODE}
C {lab_pin.sym} 260 -350 0 1 {name=p107 lab=BOOST_START}
T {Controls} -560 -260 0 0 0.3 0.3 {}
T {The direct driver is on from the D2 rise to the D4 rise, or to the D2 fall when
MODE is low, so every pulse starts with WL at VDD. For a boosted pulse the boost
driver is on from the D3 rise to the D2 fall, the precharge is off for D5 and the
plate is high for D6: BOOSTED and WL rise together and never exceed the shared
level. The pull-down follows D2 inverted, but the interlock in series with it
waits for DRIVER_GATE, so WL falls only as the boost driver turns off. A falling
WL then cannot pull DRIVER_GATE below VSS through the driver's gate.} -560 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -480 -200 0 0 {name=XU11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -520 -200 0 0 {name=p29 lab=D5}
C {lab_pin.sym} -440 -200 0 1 {name=p31 lab=PRECHARGE_OFF_N}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -480 -80 0 0 {name=XU13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -520 -80 0 0 {name=p35 lab=D6}
C {lab_pin.sym} -440 -80 0 1 {name=p37 lab=PLATE_N}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -480 60 0 0 {name=XU15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 40 0 0 {name=p38 lab=D4}
C {lab_pin.sym} -540 80 0 0 {name=p39 lab=D2}
C {lab_pin.sym} -420 60 0 1 {name=p41 lab=DIRECT_ON}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -300 60 0 0 {name=XU14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -360 40 0 0 {name=p42 lab=D2}
C {lab_pin.sym} -360 80 0 0 {name=p43 lab=D3}
C {lab_pin.sym} -240 60 0 1 {name=p45 lab=DRIVER_ON}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -480 180 0 0 {name=XU16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -520 180 0 0 {name=p46 lab=D2}
C {lab_pin.sym} -440 180 0 1 {name=p47 lab=PULL_DOWN}
T {Gate drivers on the boosted node} 0 -300 0 0 0.3 0.3 {}
T {Inverters supplied from BOOSTED swing the PMOS gates to the boosted level.
A low output leaves only BOOSTED - VDD, about 0.4 V at most, on its PMOS,
so it stays off without a level shifter. Pull-up 2u follows the plate step.
M4 returns the driver gate to PULL_DOWN, not VSS, until D3 falls, so at the
end of a pulse the gate rises with PULL_DOWN and cannot be kicked below VSS,
which would put M3's drain junction over 1.6 V. M4 2u for the interlock's gate.} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -210 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -240 0 1 {name=p48 lab=BOOSTED}
C {lab_pin.sym} -20 -210 0 0 {name=p49 lab=PRECHARGE_OFF_N}
C {lab_pin.sym} 20 -180 0 1 {name=p50 lab=PRECHARGE_GATE}
C {lab_pin.sym} 20 -210 0 1 {name=p51 lab=BOOSTED}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -90 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=p52 lab=PRECHARGE_GATE}
C {lab_pin.sym} -20 -90 0 0 {name=p53 lab=PRECHARGE_OFF_N}
C {lab_pin.sym} 20 -60 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 20 -90 0 1 {name=p55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -210 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -240 0 1 {name=p56 lab=BOOSTED}
C {lab_pin.sym} 180 -210 0 0 {name=p57 lab=DRIVER_ON}
C {lab_pin.sym} 220 -180 0 1 {name=p58 lab=DRIVER_GATE}
C {lab_pin.sym} 220 -210 0 1 {name=p59 lab=BOOSTED}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -90 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 1 {name=p60 lab=DRIVER_GATE}
C {lab_pin.sym} 180 -90 0 0 {name=p61 lab=D3}
C {lab_pin.sym} 220 -60 0 1 {name=p62 lab=PULL_DOWN}
C {lab_pin.sym} 220 -90 0 1 {name=p63 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -210 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -240 0 1 {name=p64 lab=BOOSTED}
C {lab_pin.sym} 380 -210 0 0 {name=p65 lab=DIRECT_ON}
C {lab_pin.sym} 420 -180 0 1 {name=p66 lab=DIRECT_GATE}
C {lab_pin.sym} 420 -210 0 1 {name=p67 lab=BOOSTED}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -90 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=p68 lab=DIRECT_GATE}
C {lab_pin.sym} 380 -90 0 0 {name=p69 lab=DIRECT_ON}
C {lab_pin.sym} 420 -60 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 420 -90 0 1 {name=p71 lab=VSS}
T {Switches and wordline driver} 0 20 0 0 0.3 0.3 {}
T {Every n-well on the boosted path is tied to BOOSTED, which never drops more
than about 0.13 V below VDD, so no well switch is needed.} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M7 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p72 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=p73 lab=PRECHARGE_GATE}
C {lab_pin.sym} 20 130 0 1 {name=p74 lab=BOOSTED}
C {lab_pin.sym} 20 100 0 1 {name=p75 lab=BOOSTED}
T {precharge 8u: refills
BOOSTED after the gates
swing, holds it as the plate falls} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p76 lab=BOOSTED}
C {lab_pin.sym} 180 100 0 0 {name=p77 lab=DRIVER_GATE}
C {lab_pin.sym} 220 130 0 1 {name=p78 lab=WL}
C {lab_pin.sym} 220 100 0 1 {name=p79 lab=BOOSTED}
T {boost driver 4u:
WL follows BOOSTED
as the plate rises} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M9 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p80 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=p81 lab=DIRECT_GATE}
C {lab_pin.sym} 420 130 0 1 {name=p82 lab=WL}
C {lab_pin.sym} 420 100 0 1 {name=p83 lab=BOOSTED}
T {direct driver 8u: WL near
VDD within two stages,
before the plate rises} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M13 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p84 lab=WL}
C {lab_pin.sym} 580 100 0 0 {name=p108 lab=DRIVER_GATE}
C {lab_pin.sym} 620 130 0 1 {name=p109 lab=INTERLOCK_DRAIN}
C {lab_pin.sym} 620 100 0 1 {name=p110 lab=VSS}
T {interlock 3u: WL falls only once
DRIVER_GATE is past the boost
driver's turn-off; on for plain pulses} 640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=p111 lab=INTERLOCK_DRAIN}
C {lab_pin.sym} 580 250 0 0 {name=p85 lab=PULL_DOWN}
C {lab_pin.sym} 620 280 0 1 {name=p86 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=p87 lab=VSS}
T {pull-down 4u, doubled for the
stack: WL low before the
precharge returns} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=M14 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=p112 lab=WL}
C {lab_pin.sym} 780 100 0 0 {name=p113 lab=D2}
C {lab_pin.sym} 820 130 0 1 {name=p114 lab=WL}
C {lab_pin.sym} 820 100 0 1 {name=p115 lab=BOOSTED}
T {dummy 3u: as D2 falls it takes back
the charge that the boost driver's
gate pushes into WL at turn-off;
off while WL rises} 840 60 0 0 0.2 0.2 {}
T {Bootstrap} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p88 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=p89 lab=PLATE_N}
C {lab_pin.sym} 20 330 0 1 {name=p90 lab=PLATE}
C {lab_pin.sym} 20 300 0 1 {name=p91 lab=VDD}
T {plate pull-up 2u:
plate up within
one delay stage} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M12 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=p92 lab=PLATE}
C {lab_pin.sym} -20 420 0 0 {name=p93 lab=PLATE_N}
C {lab_pin.sym} 20 450 0 1 {name=p94 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=p95 lab=VSS}
T {plate pull-down 0.15u/1u, slow on purpose:
the plate falls over 5 to 15 ns, so the
precharge keeps BOOSTED within 0.1 V of VDD} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 350 0 0 {name=C1 model=cap_cmim w=9.3e-6 l=9.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=p96 lab=BOOSTED}
C {lab_pin.sym} 300 380 0 0 {name=p97 lab=PLATE}
T {Cb 9.3u x 9.3u, 131 fF, top plate on BOOSTED.
VWL = V0 + VDD Cb/(Cb + Cx + Cp + Cw) = 1.21 VDD
with Cp + Cw, the devices' and the wiring's share,
under a fifth of the node; V0 is about VDD - 40 mV,
as the gate drivers draw on BOOSTED} 320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 500 0 0 {name=C4 model=cap_cmim w=14.2e-6 l=15.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 470 0 0 {name=p102 lab=BOOSTED}
C {lab_pin.sym} 450 530 0 0 {name=p103 lab=VSS}
T {Cx 14.2u x 16.3u, 350 fF: ratio 1.21 on the extracted stage,
centred between 1.30 V at 1.08 V (ss) and 1.6 V at 1.31 V (ff).
Cb and Cx 1.5 times the area that gives the same ratio with
Cb 87 fF, so that Cp + Cw, which miss the cap_cmim corner,
weigh less: the ratio's corner spread falls by a fifth} 470 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 350 0 0 {name=C5 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 320 0 0 {name=p116 lab=PRECHARGE_GATE}
C {lab_pin.sym} 750 380 0 0 {name=p117 lab=BOOSTED}
T {Cg 2.6u x 2.6u, 10 fF: loads the precharge
gate, so the rise of PRECHARGE_OFF_N cannot
kick it 0.16 V over BOOSTED, past 1.6 V on
M2's drain junction} 770 300 0 0 0.2 0.2 {}
T {Wire, n-well and junction loads come from the drawn stage's extraction
(layout/wlboost.py): BOOSTED about 22 fF of wiring and n-well, PLATE 6 fF} 320 480 0 0 0.2 0.2 {}
