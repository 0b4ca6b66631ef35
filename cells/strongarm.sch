v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MOS junction areas are left at 0, so the kit model computes as/ad/ps/pd from w and ng} 80 -120 0 0 0.3 0.3 {}
T {Wire loads: 20 um on outp/outn (to the latch), 10 um on every other port, at 0.15 fF/um} 80 1260 0 0 0.3 0.3 {}

T {PORTS} -300 -60 0 0 0.4 0.4 {}
C {ipin.sym} -260 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -260 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -260 80 0 0 {name=p3 lab=thp}
C {ipin.sym} -260 120 0 0 {name=p4 lab=thn}
C {ipin.sym} -260 160 0 0 {name=p5 lab=clk}
C {opin.sym} -180 200 0 0 {name=p6 lab=outp}
C {opin.sym} -180 240 0 0 {name=p7 lab=outn}
C {ipin.sym} -260 280 0 0 {name=p8 lab=trim[5]}
C {ipin.sym} -260 320 0 0 {name=p9 lab=trim[4]}
C {ipin.sym} -260 360 0 0 {name=p10 lab=trim[3]}
C {ipin.sym} -260 400 0 0 {name=p11 lab=trim[2]}
C {ipin.sym} -260 440 0 0 {name=p12 lab=trim[1]}
C {ipin.sym} -260 480 0 0 {name=p13 lab=trim[0]}
C {iopin.sym} -260 520 0 1 {name=p14 lab=vdd}
C {iopin.sym} -260 560 0 1 {name=p15 lab=vss}

T {PRECHARGE} 80 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 140 230 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 100 200 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 140 200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 780 230 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 740 200 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 780 200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 340 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 310 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 140 370 0 1 {name=l10 lab=drain_p}
C {lab_pin.sym} 100 340 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 140 340 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 340 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 310 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 370 0 1 {name=l14 lab=drain_n}
C {lab_pin.sym} 740 340 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 780 340 0 1 {name=l16 lab=vdd}
T {2 um on drain_p/drain_n, which carry the trim banks, 1 um on the outputs.
Both reset fully in the low phase, so no decision leaks into the next.} 60 400 0 0 0.25 0.25 {}

T {CROSS-COUPLED INVERTERS} 280 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 230 0 1 {name=l18 lab=outn}
C {lab_pin.sym} 240 200 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 280 200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 580 200 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 340 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 310 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 240 340 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 280 370 0 1 {name=l27 lab=drain_p}
C {lab_pin.sym} 280 340 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 580 340 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 620 370 0 1 {name=l31 lab=drain_n}
C {lab_pin.sym} 620 340 0 1 {name=l32 lab=vss}
T {2 um latch devices: 236 ps from clock to a 3 mV decision at slow} 300 400 0 0 0.25 0.25 {}

T {INPUT AND THRESHOLD PAIRS} 180 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M1 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l33 lab=drain_p}
C {lab_pin.sym} 180 500 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 220 530 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 220 500 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 500 0 0 {name=M3 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 470 0 1 {name=l37 lab=drain_p}
C {lab_pin.sym} 320 500 0 0 {name=l38 lab=thn}
C {lab_pin.sym} 360 530 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 360 500 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M4 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l41 lab=drain_n}
C {lab_pin.sym} 480 500 0 0 {name=l42 lab=thp}
C {lab_pin.sym} 520 530 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 520 500 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 500 0 0 {name=M2 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l45 lab=drain_n}
C {lab_pin.sym} 620 500 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 660 530 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 660 500 0 1 {name=l48 lab=vss}
T {4/0.2 um: 0.8 um2 gives 4.4 mV sigma Vt per device, about 11 mV at the input for both pairs.
The threshold pair copies the input pair with its gates crossed, so the trip point is inp - inn = thp - thn.} 180 560 0 0 0.25 0.25 {}

T {TAIL} 380 620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 380 700 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 420 730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l52 lab=vss}
T {8 um: twice an input device, so the tail node stays low while both pairs conduct} 440 760 0 0 0.25 0.25 {}

T {TRIM ON DRAIN_P} 960 180 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C100 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l1001 lab=drain_p}
C {lab_pin.sym} 1000 330 0 0 {name=l1002 lab=series_p0_1}
C {sg13g2_pr/cap_cmim.sym} 1000 360 0 0 {name=C101 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 390 0 0 {name=l1004 lab=series_p0_2}
C {sg13g2_pr/cap_cmim.sym} 1000 420 0 0 {name=C102 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l1006 lab=series_p0_3}
C {sg13g2_pr/cap_cmim.sym} 1000 480 0 0 {name=C103 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 510 0 0 {name=l1008 lab=bottom_p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 580 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 550 0 1 {name=l1009 lab=bottom_p0}
C {lab_pin.sym} 960 580 0 0 {name=l1010 lab=trim[0]}
C {lab_pin.sym} 1000 610 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 1000 580 0 1 {name=l1012 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 300 0 0 {name=C104 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l1013 lab=drain_p}
C {lab_pin.sym} 1160 330 0 0 {name=l1014 lab=series_p1_1}
C {sg13g2_pr/cap_cmim.sym} 1160 360 0 0 {name=C105 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 390 0 0 {name=l1016 lab=series_p1_2}
C {sg13g2_pr/cap_cmim.sym} 1160 420 0 0 {name=C106 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 450 0 0 {name=l1018 lab=series_p1_3}
C {sg13g2_pr/cap_cmim.sym} 1160 480 0 0 {name=C107 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 510 0 0 {name=l1020 lab=bottom_p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 580 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 550 0 1 {name=l1021 lab=bottom_p1}
C {lab_pin.sym} 1120 580 0 0 {name=l1022 lab=trim[1]}
C {lab_pin.sym} 1160 610 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 1160 580 0 1 {name=l1024 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 300 0 0 {name=C108 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l1025 lab=drain_p}
C {lab_pin.sym} 1320 330 0 0 {name=l1026 lab=series_p2_1}
C {sg13g2_pr/cap_cmim.sym} 1320 360 0 0 {name=C109 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l1028 lab=series_p2_2}
C {sg13g2_pr/cap_cmim.sym} 1320 420 0 0 {name=C110 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l1030 lab=series_p2_3}
C {sg13g2_pr/cap_cmim.sym} 1320 480 0 0 {name=C111 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 510 0 0 {name=l1032 lab=bottom_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 580 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 550 0 1 {name=l1033 lab=bottom_p2}
C {lab_pin.sym} 1280 580 0 0 {name=l1034 lab=trim[2]}
C {lab_pin.sym} 1320 610 0 1 {name=l1035 lab=vss}
C {lab_pin.sym} 1320 580 0 1 {name=l1036 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1480 300 0 0 {name=C112 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l1037 lab=drain_p}
C {lab_pin.sym} 1480 330 0 0 {name=l1038 lab=series_p3_1}
C {sg13g2_pr/cap_cmim.sym} 1480 360 0 0 {name=C113 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 390 0 0 {name=l1040 lab=series_p3_2}
C {sg13g2_pr/cap_cmim.sym} 1480 420 0 0 {name=C114 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l1042 lab=series_p3_3}
C {sg13g2_pr/cap_cmim.sym} 1480 480 0 0 {name=C115 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 0 {name=l1044 lab=bottom_p3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 580 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 550 0 1 {name=l1045 lab=bottom_p3}
C {lab_pin.sym} 1440 580 0 0 {name=l1046 lab=trim[3]}
C {lab_pin.sym} 1480 610 0 1 {name=l1047 lab=vss}
C {lab_pin.sym} 1480 580 0 1 {name=l1048 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1640 300 0 0 {name=C116 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 270 0 0 {name=l1049 lab=drain_p}
C {lab_pin.sym} 1640 330 0 0 {name=l1050 lab=series_p4_1}
C {sg13g2_pr/cap_cmim.sym} 1640 360 0 0 {name=C117 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 390 0 0 {name=l1052 lab=series_p4_2}
C {sg13g2_pr/cap_cmim.sym} 1640 420 0 0 {name=C118 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 450 0 0 {name=l1054 lab=series_p4_3}
C {sg13g2_pr/cap_cmim.sym} 1640 480 0 0 {name=C119 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 510 0 0 {name=l1056 lab=bottom_p4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 580 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 550 0 1 {name=l1057 lab=bottom_p4}
C {lab_pin.sym} 1600 580 0 0 {name=l1058 lab=trim[4]}
C {lab_pin.sym} 1640 610 0 1 {name=l1059 lab=vss}
C {lab_pin.sym} 1640 580 0 1 {name=l1060 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C120 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l1061 lab=drain_p}
C {lab_pin.sym} 1800 330 0 0 {name=l1062 lab=series_p5_1}
C {sg13g2_pr/cap_cmim.sym} 1800 360 0 0 {name=C121 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 390 0 0 {name=l1064 lab=series_p5_2}
C {sg13g2_pr/cap_cmim.sym} 1800 420 0 0 {name=C122 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l1066 lab=series_p5_3}
C {sg13g2_pr/cap_cmim.sym} 1800 480 0 0 {name=C123 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 510 0 0 {name=l1068 lab=bottom_p5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 580 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 550 0 1 {name=l1069 lab=bottom_p5}
C {lab_pin.sym} 1760 580 0 0 {name=l1070 lab=trim[5]}
C {lab_pin.sym} 1800 610 0 1 {name=l1071 lab=vss}
C {lab_pin.sym} 1800 580 0 1 {name=l1072 lab=vss}
T {Bit i is 2^i copies of one cell, four minimum cmim in series over a 0.3 um switch,
so the weights stay binary whatever the switch junction adds. With the switch off
the string sits over the switch junction, which sets the step near 1.6 mV.} 960 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 330 0 0 {name=M101 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 300 0 1 {name=l2001 lab=series_p0_1}
C {lab_pin.sym} 1040 330 0 0 {name=l2002 lab=vss}
C {lab_pin.sym} 1080 360 0 1 {name=l2003 lab=vss}
C {lab_pin.sym} 1080 330 0 1 {name=l2004 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 420 0 0 {name=M102 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 390 0 1 {name=l2005 lab=series_p0_2}
C {lab_pin.sym} 1040 420 0 0 {name=l2006 lab=vss}
C {lab_pin.sym} 1080 450 0 1 {name=l2007 lab=vss}
C {lab_pin.sym} 1080 420 0 1 {name=l2008 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 510 0 0 {name=M103 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 480 0 1 {name=l2009 lab=series_p0_3}
C {lab_pin.sym} 1040 510 0 0 {name=l2010 lab=vss}
C {lab_pin.sym} 1080 540 0 1 {name=l2011 lab=vss}
C {lab_pin.sym} 1080 510 0 1 {name=l2012 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 330 0 0 {name=M111 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 300 0 1 {name=l2013 lab=series_p1_1}
C {lab_pin.sym} 1200 330 0 0 {name=l2014 lab=vss}
C {lab_pin.sym} 1240 360 0 1 {name=l2015 lab=vss}
C {lab_pin.sym} 1240 330 0 1 {name=l2016 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 420 0 0 {name=M112 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 390 0 1 {name=l2017 lab=series_p1_2}
C {lab_pin.sym} 1200 420 0 0 {name=l2018 lab=vss}
C {lab_pin.sym} 1240 450 0 1 {name=l2019 lab=vss}
C {lab_pin.sym} 1240 420 0 1 {name=l2020 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 510 0 0 {name=M113 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 480 0 1 {name=l2021 lab=series_p1_3}
C {lab_pin.sym} 1200 510 0 0 {name=l2022 lab=vss}
C {lab_pin.sym} 1240 540 0 1 {name=l2023 lab=vss}
C {lab_pin.sym} 1240 510 0 1 {name=l2024 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 330 0 0 {name=M121 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 300 0 1 {name=l2025 lab=series_p2_1}
C {lab_pin.sym} 1360 330 0 0 {name=l2026 lab=vss}
C {lab_pin.sym} 1400 360 0 1 {name=l2027 lab=vss}
C {lab_pin.sym} 1400 330 0 1 {name=l2028 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 420 0 0 {name=M122 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 390 0 1 {name=l2029 lab=series_p2_2}
C {lab_pin.sym} 1360 420 0 0 {name=l2030 lab=vss}
C {lab_pin.sym} 1400 450 0 1 {name=l2031 lab=vss}
C {lab_pin.sym} 1400 420 0 1 {name=l2032 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 510 0 0 {name=M123 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 480 0 1 {name=l2033 lab=series_p2_3}
C {lab_pin.sym} 1360 510 0 0 {name=l2034 lab=vss}
C {lab_pin.sym} 1400 540 0 1 {name=l2035 lab=vss}
C {lab_pin.sym} 1400 510 0 1 {name=l2036 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 330 0 0 {name=M131 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 300 0 1 {name=l2037 lab=series_p3_1}
C {lab_pin.sym} 1520 330 0 0 {name=l2038 lab=vss}
C {lab_pin.sym} 1560 360 0 1 {name=l2039 lab=vss}
C {lab_pin.sym} 1560 330 0 1 {name=l2040 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 420 0 0 {name=M132 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 390 0 1 {name=l2041 lab=series_p3_2}
C {lab_pin.sym} 1520 420 0 0 {name=l2042 lab=vss}
C {lab_pin.sym} 1560 450 0 1 {name=l2043 lab=vss}
C {lab_pin.sym} 1560 420 0 1 {name=l2044 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 510 0 0 {name=M133 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 480 0 1 {name=l2045 lab=series_p3_3}
C {lab_pin.sym} 1520 510 0 0 {name=l2046 lab=vss}
C {lab_pin.sym} 1560 540 0 1 {name=l2047 lab=vss}
C {lab_pin.sym} 1560 510 0 1 {name=l2048 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 330 0 0 {name=M141 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 300 0 1 {name=l2049 lab=series_p4_1}
C {lab_pin.sym} 1680 330 0 0 {name=l2050 lab=vss}
C {lab_pin.sym} 1720 360 0 1 {name=l2051 lab=vss}
C {lab_pin.sym} 1720 330 0 1 {name=l2052 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 0 0 {name=M142 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l2053 lab=series_p4_2}
C {lab_pin.sym} 1680 420 0 0 {name=l2054 lab=vss}
C {lab_pin.sym} 1720 450 0 1 {name=l2055 lab=vss}
C {lab_pin.sym} 1720 420 0 1 {name=l2056 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 510 0 0 {name=M143 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 480 0 1 {name=l2057 lab=series_p4_3}
C {lab_pin.sym} 1680 510 0 0 {name=l2058 lab=vss}
C {lab_pin.sym} 1720 540 0 1 {name=l2059 lab=vss}
C {lab_pin.sym} 1720 510 0 1 {name=l2060 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 330 0 0 {name=M151 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 300 0 1 {name=l2061 lab=series_p5_1}
C {lab_pin.sym} 1840 330 0 0 {name=l2062 lab=vss}
C {lab_pin.sym} 1880 360 0 1 {name=l2063 lab=vss}
C {lab_pin.sym} 1880 330 0 1 {name=l2064 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 420 0 0 {name=M152 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 390 0 1 {name=l2065 lab=series_p5_2}
C {lab_pin.sym} 1840 420 0 0 {name=l2066 lab=vss}
C {lab_pin.sym} 1880 450 0 1 {name=l2067 lab=vss}
C {lab_pin.sym} 1880 420 0 1 {name=l2068 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 510 0 0 {name=M153 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 480 0 1 {name=l2069 lab=series_p5_3}
C {lab_pin.sym} 1840 510 0 0 {name=l2070 lab=vss}
C {lab_pin.sym} 1880 540 0 1 {name=l2071 lab=vss}
C {lab_pin.sym} 1880 510 0 1 {name=l2072 lab=vss}
T {Off bleeders give the floating string nodes a DC path, so the operating point
is never singular. They are part of every cell, so the weights stay binary.} 960 720 0 0 0.25 0.25 {}
T {REFERENCE BANK ON DRAIN_N} 960 780 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=C200 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l1073 lab=drain_n}
C {lab_pin.sym} 1000 930 0 0 {name=l1074 lab=series_n0_1}
C {sg13g2_pr/cap_cmim.sym} 1000 960 0 0 {name=C201 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 990 0 0 {name=l1076 lab=series_n0_2}
C {sg13g2_pr/cap_cmim.sym} 1000 1020 0 0 {name=C202 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1050 0 0 {name=l1078 lab=series_n0_3}
C {sg13g2_pr/cap_cmim.sym} 1000 1080 0 0 {name=C203 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1110 0 0 {name=l1080 lab=bottom_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1180 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1150 0 1 {name=l1081 lab=bottom_n0}
C {lab_pin.sym} 960 1180 0 0 {name=l1082 lab=vss}
C {lab_pin.sym} 1000 1210 0 1 {name=l1083 lab=vss}
C {lab_pin.sym} 1000 1180 0 1 {name=l1084 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 900 0 0 {name=C204 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 870 0 0 {name=l1085 lab=drain_n}
C {lab_pin.sym} 1160 930 0 0 {name=l1086 lab=series_n1_1}
C {sg13g2_pr/cap_cmim.sym} 1160 960 0 0 {name=C205 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 990 0 0 {name=l1088 lab=series_n1_2}
C {sg13g2_pr/cap_cmim.sym} 1160 1020 0 0 {name=C206 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 1050 0 0 {name=l1090 lab=series_n1_3}
C {sg13g2_pr/cap_cmim.sym} 1160 1080 0 0 {name=C207 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 1110 0 0 {name=l1092 lab=bottom_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1180 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1150 0 1 {name=l1093 lab=bottom_n1}
C {lab_pin.sym} 1120 1180 0 0 {name=l1094 lab=vss}
C {lab_pin.sym} 1160 1210 0 1 {name=l1095 lab=vss}
C {lab_pin.sym} 1160 1180 0 1 {name=l1096 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 900 0 0 {name=C208 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l1097 lab=drain_n}
C {lab_pin.sym} 1320 930 0 0 {name=l1098 lab=series_n2_1}
C {sg13g2_pr/cap_cmim.sym} 1320 960 0 0 {name=C209 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 990 0 0 {name=l1100 lab=series_n2_2}
C {sg13g2_pr/cap_cmim.sym} 1320 1020 0 0 {name=C210 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 1050 0 0 {name=l1102 lab=series_n2_3}
C {sg13g2_pr/cap_cmim.sym} 1320 1080 0 0 {name=C211 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 1110 0 0 {name=l1104 lab=bottom_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1180 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1150 0 1 {name=l1105 lab=bottom_n2}
C {lab_pin.sym} 1280 1180 0 0 {name=l1106 lab=vss}
C {lab_pin.sym} 1320 1210 0 1 {name=l1107 lab=vss}
C {lab_pin.sym} 1320 1180 0 1 {name=l1108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1480 900 0 0 {name=C212 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 870 0 0 {name=l1109 lab=drain_n}
C {lab_pin.sym} 1480 930 0 0 {name=l1110 lab=series_n3_1}
C {sg13g2_pr/cap_cmim.sym} 1480 960 0 0 {name=C213 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 990 0 0 {name=l1112 lab=series_n3_2}
C {sg13g2_pr/cap_cmim.sym} 1480 1020 0 0 {name=C214 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 1050 0 0 {name=l1114 lab=series_n3_3}
C {sg13g2_pr/cap_cmim.sym} 1480 1080 0 0 {name=C215 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 1110 0 0 {name=l1116 lab=bottom_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1180 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1150 0 1 {name=l1117 lab=bottom_n3}
C {lab_pin.sym} 1440 1180 0 0 {name=l1118 lab=vss}
C {lab_pin.sym} 1480 1210 0 1 {name=l1119 lab=vss}
C {lab_pin.sym} 1480 1180 0 1 {name=l1120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1640 900 0 0 {name=C216 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 870 0 0 {name=l1121 lab=drain_n}
C {lab_pin.sym} 1640 930 0 0 {name=l1122 lab=series_n4_1}
C {sg13g2_pr/cap_cmim.sym} 1640 960 0 0 {name=C217 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 990 0 0 {name=l1124 lab=series_n4_2}
C {sg13g2_pr/cap_cmim.sym} 1640 1020 0 0 {name=C218 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 1050 0 0 {name=l1126 lab=series_n4_3}
C {sg13g2_pr/cap_cmim.sym} 1640 1080 0 0 {name=C219 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 1110 0 0 {name=l1128 lab=bottom_n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1180 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1150 0 1 {name=l1129 lab=bottom_n4}
C {lab_pin.sym} 1600 1180 0 0 {name=l1130 lab=vss}
C {lab_pin.sym} 1640 1210 0 1 {name=l1131 lab=vss}
C {lab_pin.sym} 1640 1180 0 1 {name=l1132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=C220 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l1133 lab=drain_n}
C {lab_pin.sym} 1800 930 0 0 {name=l1134 lab=series_n5_1}
C {sg13g2_pr/cap_cmim.sym} 1800 960 0 0 {name=C221 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 990 0 0 {name=l1136 lab=series_n5_2}
C {sg13g2_pr/cap_cmim.sym} 1800 1020 0 0 {name=C222 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 1050 0 0 {name=l1138 lab=series_n5_3}
C {sg13g2_pr/cap_cmim.sym} 1800 1080 0 0 {name=C223 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 1110 0 0 {name=l1140 lab=bottom_n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1180 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1150 0 1 {name=l1141 lab=bottom_n5}
C {lab_pin.sym} 1760 1180 0 0 {name=l1142 lab=vdd}
C {lab_pin.sym} 1800 1210 0 1 {name=l1143 lab=vss}
C {lab_pin.sym} 1800 1180 0 1 {name=l1144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 930 0 0 {name=M201 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 900 0 1 {name=l2073 lab=series_n0_1}
C {lab_pin.sym} 1040 930 0 0 {name=l2074 lab=vss}
C {lab_pin.sym} 1080 960 0 1 {name=l2075 lab=vss}
C {lab_pin.sym} 1080 930 0 1 {name=l2076 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1020 0 0 {name=M202 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 990 0 1 {name=l2077 lab=series_n0_2}
C {lab_pin.sym} 1040 1020 0 0 {name=l2078 lab=vss}
C {lab_pin.sym} 1080 1050 0 1 {name=l2079 lab=vss}
C {lab_pin.sym} 1080 1020 0 1 {name=l2080 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1110 0 0 {name=M203 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1080 0 1 {name=l2081 lab=series_n0_3}
C {lab_pin.sym} 1040 1110 0 0 {name=l2082 lab=vss}
C {lab_pin.sym} 1080 1140 0 1 {name=l2083 lab=vss}
C {lab_pin.sym} 1080 1110 0 1 {name=l2084 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 930 0 0 {name=M211 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 900 0 1 {name=l2085 lab=series_n1_1}
C {lab_pin.sym} 1200 930 0 0 {name=l2086 lab=vss}
C {lab_pin.sym} 1240 960 0 1 {name=l2087 lab=vss}
C {lab_pin.sym} 1240 930 0 1 {name=l2088 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1020 0 0 {name=M212 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 990 0 1 {name=l2089 lab=series_n1_2}
C {lab_pin.sym} 1200 1020 0 0 {name=l2090 lab=vss}
C {lab_pin.sym} 1240 1050 0 1 {name=l2091 lab=vss}
C {lab_pin.sym} 1240 1020 0 1 {name=l2092 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1110 0 0 {name=M213 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1080 0 1 {name=l2093 lab=series_n1_3}
C {lab_pin.sym} 1200 1110 0 0 {name=l2094 lab=vss}
C {lab_pin.sym} 1240 1140 0 1 {name=l2095 lab=vss}
C {lab_pin.sym} 1240 1110 0 1 {name=l2096 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 930 0 0 {name=M221 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 900 0 1 {name=l2097 lab=series_n2_1}
C {lab_pin.sym} 1360 930 0 0 {name=l2098 lab=vss}
C {lab_pin.sym} 1400 960 0 1 {name=l2099 lab=vss}
C {lab_pin.sym} 1400 930 0 1 {name=l2100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1020 0 0 {name=M222 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 990 0 1 {name=l2101 lab=series_n2_2}
C {lab_pin.sym} 1360 1020 0 0 {name=l2102 lab=vss}
C {lab_pin.sym} 1400 1050 0 1 {name=l2103 lab=vss}
C {lab_pin.sym} 1400 1020 0 1 {name=l2104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1110 0 0 {name=M223 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1080 0 1 {name=l2105 lab=series_n2_3}
C {lab_pin.sym} 1360 1110 0 0 {name=l2106 lab=vss}
C {lab_pin.sym} 1400 1140 0 1 {name=l2107 lab=vss}
C {lab_pin.sym} 1400 1110 0 1 {name=l2108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 930 0 0 {name=M231 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 900 0 1 {name=l2109 lab=series_n3_1}
C {lab_pin.sym} 1520 930 0 0 {name=l2110 lab=vss}
C {lab_pin.sym} 1560 960 0 1 {name=l2111 lab=vss}
C {lab_pin.sym} 1560 930 0 1 {name=l2112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1020 0 0 {name=M232 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 990 0 1 {name=l2113 lab=series_n3_2}
C {lab_pin.sym} 1520 1020 0 0 {name=l2114 lab=vss}
C {lab_pin.sym} 1560 1050 0 1 {name=l2115 lab=vss}
C {lab_pin.sym} 1560 1020 0 1 {name=l2116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1110 0 0 {name=M233 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1080 0 1 {name=l2117 lab=series_n3_3}
C {lab_pin.sym} 1520 1110 0 0 {name=l2118 lab=vss}
C {lab_pin.sym} 1560 1140 0 1 {name=l2119 lab=vss}
C {lab_pin.sym} 1560 1110 0 1 {name=l2120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 930 0 0 {name=M241 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 900 0 1 {name=l2121 lab=series_n4_1}
C {lab_pin.sym} 1680 930 0 0 {name=l2122 lab=vss}
C {lab_pin.sym} 1720 960 0 1 {name=l2123 lab=vss}
C {lab_pin.sym} 1720 930 0 1 {name=l2124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1020 0 0 {name=M242 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 990 0 1 {name=l2125 lab=series_n4_2}
C {lab_pin.sym} 1680 1020 0 0 {name=l2126 lab=vss}
C {lab_pin.sym} 1720 1050 0 1 {name=l2127 lab=vss}
C {lab_pin.sym} 1720 1020 0 1 {name=l2128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1110 0 0 {name=M243 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1080 0 1 {name=l2129 lab=series_n4_3}
C {lab_pin.sym} 1680 1110 0 0 {name=l2130 lab=vss}
C {lab_pin.sym} 1720 1140 0 1 {name=l2131 lab=vss}
C {lab_pin.sym} 1720 1110 0 1 {name=l2132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 930 0 0 {name=M251 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 900 0 1 {name=l2133 lab=series_n5_1}
C {lab_pin.sym} 1840 930 0 0 {name=l2134 lab=vss}
C {lab_pin.sym} 1880 960 0 1 {name=l2135 lab=vss}
C {lab_pin.sym} 1880 930 0 1 {name=l2136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1020 0 0 {name=M252 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 990 0 1 {name=l2137 lab=series_n5_2}
C {lab_pin.sym} 1840 1020 0 0 {name=l2138 lab=vss}
C {lab_pin.sym} 1880 1050 0 1 {name=l2139 lab=vss}
C {lab_pin.sym} 1880 1020 0 1 {name=l2140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1110 0 0 {name=M253 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1080 0 1 {name=l2141 lab=series_n5_3}
C {lab_pin.sym} 1840 1110 0 0 {name=l2142 lab=vss}
C {lab_pin.sym} 1880 1140 0 1 {name=l2143 lab=vss}
C {lab_pin.sym} 1880 1110 0 1 {name=l2144 lab=vss}
T {Fixed copy of the drain_p bank at code 32} 960 1260 0 0 0.25 0.25 {}

T {WIRE LOADS} 80 1300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 1400 0 0 {name=C40 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 1370 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 100 1430 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 1400 0 0 {name=C41 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 180 1370 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 180 1430 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1400 0 0 {name=C42 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l129 lab=inp}
C {lab_pin.sym} 260 1430 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 1400 0 0 {name=C43 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 340 1370 0 0 {name=l131 lab=inn}
C {lab_pin.sym} 340 1430 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1400 0 0 {name=C44 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l133 lab=thp}
C {lab_pin.sym} 420 1430 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1400 0 0 {name=C45 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l135 lab=thn}
C {lab_pin.sym} 500 1430 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 1400 0 0 {name=C46 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 580 1370 0 0 {name=l137 lab=clk}
C {lab_pin.sym} 580 1430 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1400 0 0 {name=C47 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 660 1370 0 0 {name=l139 lab=trim[0]}
C {lab_pin.sym} 660 1430 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 1400 0 0 {name=C48 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l141 lab=trim[1]}
C {lab_pin.sym} 740 1430 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 1400 0 0 {name=C49 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l143 lab=trim[2]}
C {lab_pin.sym} 820 1430 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=C50 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l145 lab=trim[3]}
C {lab_pin.sym} 900 1430 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1400 0 0 {name=C51 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l147 lab=trim[4]}
C {lab_pin.sym} 980 1430 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 1400 0 0 {name=C52 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l149 lab=trim[5]}
C {lab_pin.sym} 1060 1430 0 0 {name=l150 lab=vss}
