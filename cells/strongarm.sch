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
C {lab_pin.sym} 1000 270 0 0 {name=l3001 lab=drain_p}
C {lab_pin.sym} 1000 330 0 0 {name=l3002 lab=series_p0_1}
C {sg13g2_pr/cap_cmim.sym} 1000 360 0 0 {name=C101 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 390 0 0 {name=l3003 lab=series_p0_2}
C {sg13g2_pr/cap_cmim.sym} 1000 420 0 0 {name=C102 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l3004 lab=series_p0_3}
C {sg13g2_pr/cap_cmim.sym} 1000 480 0 0 {name=C103 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 510 0 0 {name=l3005 lab=series_p0_4}
C {sg13g2_pr/cap_cmim.sym} 1000 540 0 0 {name=C104 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l3006 lab=bottom_p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 640 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 610 0 1 {name=l3007 lab=bottom_p0}
C {lab_pin.sym} 960 640 0 0 {name=l3008 lab=trim[0]}
C {lab_pin.sym} 1000 670 0 1 {name=l3009 lab=vss}
C {lab_pin.sym} 1000 640 0 1 {name=l3010 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 330 0 0 {name=M101 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 300 0 1 {name=l3011 lab=series_p0_1}
C {lab_pin.sym} 1040 330 0 0 {name=l3012 lab=vss}
C {lab_pin.sym} 1080 360 0 1 {name=l3013 lab=vss}
C {lab_pin.sym} 1080 330 0 1 {name=l3014 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 420 0 0 {name=M102 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 390 0 1 {name=l3015 lab=series_p0_2}
C {lab_pin.sym} 1040 420 0 0 {name=l3016 lab=vss}
C {lab_pin.sym} 1080 450 0 1 {name=l3017 lab=vss}
C {lab_pin.sym} 1080 420 0 1 {name=l3018 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 510 0 0 {name=M103 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 480 0 1 {name=l3019 lab=series_p0_3}
C {lab_pin.sym} 1040 510 0 0 {name=l3020 lab=vss}
C {lab_pin.sym} 1080 540 0 1 {name=l3021 lab=vss}
C {lab_pin.sym} 1080 510 0 1 {name=l3022 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 600 0 0 {name=M104 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 570 0 1 {name=l3023 lab=series_p0_4}
C {lab_pin.sym} 1040 600 0 0 {name=l3024 lab=vss}
C {lab_pin.sym} 1080 630 0 1 {name=l3025 lab=vss}
C {lab_pin.sym} 1080 600 0 1 {name=l3026 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 300 0 0 {name=C110 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l3027 lab=drain_p}
C {lab_pin.sym} 1160 330 0 0 {name=l3028 lab=series_p1_1}
C {sg13g2_pr/cap_cmim.sym} 1160 360 0 0 {name=C111 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 390 0 0 {name=l3029 lab=series_p1_2}
C {sg13g2_pr/cap_cmim.sym} 1160 420 0 0 {name=C112 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 450 0 0 {name=l3030 lab=series_p1_3}
C {sg13g2_pr/cap_cmim.sym} 1160 480 0 0 {name=C113 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 510 0 0 {name=l3031 lab=series_p1_4}
C {sg13g2_pr/cap_cmim.sym} 1160 540 0 0 {name=C114 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l3032 lab=bottom_p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 640 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 610 0 1 {name=l3033 lab=bottom_p1}
C {lab_pin.sym} 1120 640 0 0 {name=l3034 lab=trim[1]}
C {lab_pin.sym} 1160 670 0 1 {name=l3035 lab=vss}
C {lab_pin.sym} 1160 640 0 1 {name=l3036 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 330 0 0 {name=M111 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 300 0 1 {name=l3037 lab=series_p1_1}
C {lab_pin.sym} 1200 330 0 0 {name=l3038 lab=vss}
C {lab_pin.sym} 1240 360 0 1 {name=l3039 lab=vss}
C {lab_pin.sym} 1240 330 0 1 {name=l3040 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 420 0 0 {name=M112 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 390 0 1 {name=l3041 lab=series_p1_2}
C {lab_pin.sym} 1200 420 0 0 {name=l3042 lab=vss}
C {lab_pin.sym} 1240 450 0 1 {name=l3043 lab=vss}
C {lab_pin.sym} 1240 420 0 1 {name=l3044 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 510 0 0 {name=M113 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 480 0 1 {name=l3045 lab=series_p1_3}
C {lab_pin.sym} 1200 510 0 0 {name=l3046 lab=vss}
C {lab_pin.sym} 1240 540 0 1 {name=l3047 lab=vss}
C {lab_pin.sym} 1240 510 0 1 {name=l3048 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 600 0 0 {name=M114 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 570 0 1 {name=l3049 lab=series_p1_4}
C {lab_pin.sym} 1200 600 0 0 {name=l3050 lab=vss}
C {lab_pin.sym} 1240 630 0 1 {name=l3051 lab=vss}
C {lab_pin.sym} 1240 600 0 1 {name=l3052 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 300 0 0 {name=C120 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l3053 lab=drain_p}
C {lab_pin.sym} 1320 330 0 0 {name=l3054 lab=series_p2_1}
C {sg13g2_pr/cap_cmim.sym} 1320 360 0 0 {name=C121 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l3055 lab=series_p2_2}
C {sg13g2_pr/cap_cmim.sym} 1320 420 0 0 {name=C122 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l3056 lab=series_p2_3}
C {sg13g2_pr/cap_cmim.sym} 1320 480 0 0 {name=C123 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 510 0 0 {name=l3057 lab=series_p2_4}
C {sg13g2_pr/cap_cmim.sym} 1320 540 0 0 {name=C124 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l3058 lab=bottom_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 640 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l3059 lab=bottom_p2}
C {lab_pin.sym} 1280 640 0 0 {name=l3060 lab=trim[2]}
C {lab_pin.sym} 1320 670 0 1 {name=l3061 lab=vss}
C {lab_pin.sym} 1320 640 0 1 {name=l3062 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 330 0 0 {name=M121 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 300 0 1 {name=l3063 lab=series_p2_1}
C {lab_pin.sym} 1360 330 0 0 {name=l3064 lab=vss}
C {lab_pin.sym} 1400 360 0 1 {name=l3065 lab=vss}
C {lab_pin.sym} 1400 330 0 1 {name=l3066 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 420 0 0 {name=M122 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 390 0 1 {name=l3067 lab=series_p2_2}
C {lab_pin.sym} 1360 420 0 0 {name=l3068 lab=vss}
C {lab_pin.sym} 1400 450 0 1 {name=l3069 lab=vss}
C {lab_pin.sym} 1400 420 0 1 {name=l3070 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 510 0 0 {name=M123 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 480 0 1 {name=l3071 lab=series_p2_3}
C {lab_pin.sym} 1360 510 0 0 {name=l3072 lab=vss}
C {lab_pin.sym} 1400 540 0 1 {name=l3073 lab=vss}
C {lab_pin.sym} 1400 510 0 1 {name=l3074 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 600 0 0 {name=M124 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l3075 lab=series_p2_4}
C {lab_pin.sym} 1360 600 0 0 {name=l3076 lab=vss}
C {lab_pin.sym} 1400 630 0 1 {name=l3077 lab=vss}
C {lab_pin.sym} 1400 600 0 1 {name=l3078 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1480 300 0 0 {name=C130 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l3079 lab=drain_p}
C {lab_pin.sym} 1480 330 0 0 {name=l3080 lab=series_p3_1}
C {sg13g2_pr/cap_cmim.sym} 1480 360 0 0 {name=C131 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 390 0 0 {name=l3081 lab=series_p3_2}
C {sg13g2_pr/cap_cmim.sym} 1480 420 0 0 {name=C132 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l3082 lab=series_p3_3}
C {sg13g2_pr/cap_cmim.sym} 1480 480 0 0 {name=C133 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 0 {name=l3083 lab=series_p3_4}
C {sg13g2_pr/cap_cmim.sym} 1480 540 0 0 {name=C134 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l3084 lab=bottom_p3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 640 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 610 0 1 {name=l3085 lab=bottom_p3}
C {lab_pin.sym} 1440 640 0 0 {name=l3086 lab=trim[3]}
C {lab_pin.sym} 1480 670 0 1 {name=l3087 lab=vss}
C {lab_pin.sym} 1480 640 0 1 {name=l3088 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 330 0 0 {name=M131 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 300 0 1 {name=l3089 lab=series_p3_1}
C {lab_pin.sym} 1520 330 0 0 {name=l3090 lab=vss}
C {lab_pin.sym} 1560 360 0 1 {name=l3091 lab=vss}
C {lab_pin.sym} 1560 330 0 1 {name=l3092 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 420 0 0 {name=M132 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 390 0 1 {name=l3093 lab=series_p3_2}
C {lab_pin.sym} 1520 420 0 0 {name=l3094 lab=vss}
C {lab_pin.sym} 1560 450 0 1 {name=l3095 lab=vss}
C {lab_pin.sym} 1560 420 0 1 {name=l3096 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 510 0 0 {name=M133 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 480 0 1 {name=l3097 lab=series_p3_3}
C {lab_pin.sym} 1520 510 0 0 {name=l3098 lab=vss}
C {lab_pin.sym} 1560 540 0 1 {name=l3099 lab=vss}
C {lab_pin.sym} 1560 510 0 1 {name=l3100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=M134 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l3101 lab=series_p3_4}
C {lab_pin.sym} 1520 600 0 0 {name=l3102 lab=vss}
C {lab_pin.sym} 1560 630 0 1 {name=l3103 lab=vss}
C {lab_pin.sym} 1560 600 0 1 {name=l3104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1640 300 0 0 {name=C140 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 270 0 0 {name=l3105 lab=drain_p}
C {lab_pin.sym} 1640 330 0 0 {name=l3106 lab=series_p4_1}
C {sg13g2_pr/cap_cmim.sym} 1640 360 0 0 {name=C141 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 390 0 0 {name=l3107 lab=series_p4_2}
C {sg13g2_pr/cap_cmim.sym} 1640 420 0 0 {name=C142 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 450 0 0 {name=l3108 lab=series_p4_3}
C {sg13g2_pr/cap_cmim.sym} 1640 480 0 0 {name=C143 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 510 0 0 {name=l3109 lab=series_p4_4}
C {sg13g2_pr/cap_cmim.sym} 1640 540 0 0 {name=C144 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 570 0 0 {name=l3110 lab=bottom_p4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 640 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 610 0 1 {name=l3111 lab=bottom_p4}
C {lab_pin.sym} 1600 640 0 0 {name=l3112 lab=trim[4]}
C {lab_pin.sym} 1640 670 0 1 {name=l3113 lab=vss}
C {lab_pin.sym} 1640 640 0 1 {name=l3114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 330 0 0 {name=M141 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 300 0 1 {name=l3115 lab=series_p4_1}
C {lab_pin.sym} 1680 330 0 0 {name=l3116 lab=vss}
C {lab_pin.sym} 1720 360 0 1 {name=l3117 lab=vss}
C {lab_pin.sym} 1720 330 0 1 {name=l3118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 0 0 {name=M142 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l3119 lab=series_p4_2}
C {lab_pin.sym} 1680 420 0 0 {name=l3120 lab=vss}
C {lab_pin.sym} 1720 450 0 1 {name=l3121 lab=vss}
C {lab_pin.sym} 1720 420 0 1 {name=l3122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 510 0 0 {name=M143 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 480 0 1 {name=l3123 lab=series_p4_3}
C {lab_pin.sym} 1680 510 0 0 {name=l3124 lab=vss}
C {lab_pin.sym} 1720 540 0 1 {name=l3125 lab=vss}
C {lab_pin.sym} 1720 510 0 1 {name=l3126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M144 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l3127 lab=series_p4_4}
C {lab_pin.sym} 1680 600 0 0 {name=l3128 lab=vss}
C {lab_pin.sym} 1720 630 0 1 {name=l3129 lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l3130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C150 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l3131 lab=drain_p}
C {lab_pin.sym} 1800 330 0 0 {name=l3132 lab=series_p5_1}
C {sg13g2_pr/cap_cmim.sym} 1800 360 0 0 {name=C151 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 390 0 0 {name=l3133 lab=series_p5_2}
C {sg13g2_pr/cap_cmim.sym} 1800 420 0 0 {name=C152 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l3134 lab=series_p5_3}
C {sg13g2_pr/cap_cmim.sym} 1800 480 0 0 {name=C153 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 510 0 0 {name=l3135 lab=series_p5_4}
C {sg13g2_pr/cap_cmim.sym} 1800 540 0 0 {name=C154 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l3136 lab=bottom_p5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 640 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 610 0 1 {name=l3137 lab=bottom_p5}
C {lab_pin.sym} 1760 640 0 0 {name=l3138 lab=trim[5]}
C {lab_pin.sym} 1800 670 0 1 {name=l3139 lab=vss}
C {lab_pin.sym} 1800 640 0 1 {name=l3140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 330 0 0 {name=M151 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 300 0 1 {name=l3141 lab=series_p5_1}
C {lab_pin.sym} 1840 330 0 0 {name=l3142 lab=vss}
C {lab_pin.sym} 1880 360 0 1 {name=l3143 lab=vss}
C {lab_pin.sym} 1880 330 0 1 {name=l3144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 420 0 0 {name=M152 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 390 0 1 {name=l3145 lab=series_p5_2}
C {lab_pin.sym} 1840 420 0 0 {name=l3146 lab=vss}
C {lab_pin.sym} 1880 450 0 1 {name=l3147 lab=vss}
C {lab_pin.sym} 1880 420 0 1 {name=l3148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 510 0 0 {name=M153 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 480 0 1 {name=l3149 lab=series_p5_3}
C {lab_pin.sym} 1840 510 0 0 {name=l3150 lab=vss}
C {lab_pin.sym} 1880 540 0 1 {name=l3151 lab=vss}
C {lab_pin.sym} 1880 510 0 1 {name=l3152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 600 0 0 {name=M154 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 570 0 1 {name=l3153 lab=series_p5_4}
C {lab_pin.sym} 1840 600 0 0 {name=l3154 lab=vss}
C {lab_pin.sym} 1880 630 0 1 {name=l3155 lab=vss}
C {lab_pin.sym} 1880 600 0 1 {name=l3156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1960 300 0 0 {name=C160 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 270 0 0 {name=l3157 lab=drain_p}
C {lab_pin.sym} 1960 330 0 0 {name=l3158 lab=series_p_fixed_1}
C {sg13g2_pr/cap_cmim.sym} 1960 360 0 0 {name=C161 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 390 0 0 {name=l3159 lab=series_p_fixed_2}
C {sg13g2_pr/cap_cmim.sym} 1960 420 0 0 {name=C162 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 450 0 0 {name=l3160 lab=series_p_fixed_3}
C {sg13g2_pr/cap_cmim.sym} 1960 480 0 0 {name=C163 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 510 0 0 {name=l3161 lab=series_p_fixed_4}
C {sg13g2_pr/cap_cmim.sym} 1960 540 0 0 {name=C164 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 570 0 0 {name=l3162 lab=bottom_p_fixed}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 640 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 610 0 1 {name=l3163 lab=bottom_p_fixed}
C {lab_pin.sym} 1920 640 0 0 {name=l3164 lab=vss}
C {lab_pin.sym} 1960 670 0 1 {name=l3165 lab=vss}
C {lab_pin.sym} 1960 640 0 1 {name=l3166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 330 0 0 {name=M161 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 300 0 1 {name=l3167 lab=series_p_fixed_1}
C {lab_pin.sym} 2000 330 0 0 {name=l3168 lab=vss}
C {lab_pin.sym} 2040 360 0 1 {name=l3169 lab=vss}
C {lab_pin.sym} 2040 330 0 1 {name=l3170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 420 0 0 {name=M162 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 390 0 1 {name=l3171 lab=series_p_fixed_2}
C {lab_pin.sym} 2000 420 0 0 {name=l3172 lab=vss}
C {lab_pin.sym} 2040 450 0 1 {name=l3173 lab=vss}
C {lab_pin.sym} 2040 420 0 1 {name=l3174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 510 0 0 {name=M163 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 480 0 1 {name=l3175 lab=series_p_fixed_3}
C {lab_pin.sym} 2000 510 0 0 {name=l3176 lab=vss}
C {lab_pin.sym} 2040 540 0 1 {name=l3177 lab=vss}
C {lab_pin.sym} 2040 510 0 1 {name=l3178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 600 0 0 {name=M164 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 570 0 1 {name=l3179 lab=series_p_fixed_4}
C {lab_pin.sym} 2000 600 0 0 {name=l3180 lab=vss}
C {lab_pin.sym} 2040 630 0 1 {name=l3181 lab=vss}
C {lab_pin.sym} 2040 600 0 1 {name=l3182 lab=vss}
T {Bit i is 2^i copies of one cell, five minimum cmim in series over a minimum switch,
so the weights stay binary whatever the junctions add. The last column is one cell held off,
matching the cell held on at drain_n.} 960 700 0 0 0.25 0.25 {}
T {Off bleeders give the floating string nodes a DC path, so the operating point
is never singular. They are part of every cell, so the weights stay binary.} 960 760 0 0 0.25 0.25 {}

T {COMPLEMENT TRIM ON DRAIN_N} 960 820 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1000 940 0 0 {name=C200 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 910 0 0 {name=l3183 lab=drain_n}
C {lab_pin.sym} 1000 970 0 0 {name=l3184 lab=series_n0_1}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=C201 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 0 {name=l3185 lab=series_n0_2}
C {sg13g2_pr/cap_cmim.sym} 1000 1060 0 0 {name=C202 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1090 0 0 {name=l3186 lab=series_n0_3}
C {sg13g2_pr/cap_cmim.sym} 1000 1120 0 0 {name=C203 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1150 0 0 {name=l3187 lab=series_n0_4}
C {sg13g2_pr/cap_cmim.sym} 1000 1180 0 0 {name=C204 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1210 0 0 {name=l3188 lab=bottom_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1280 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1250 0 1 {name=l3189 lab=bottom_n0}
C {lab_pin.sym} 960 1280 0 0 {name=l3190 lab=trim_inverted0}
C {lab_pin.sym} 1000 1310 0 1 {name=l3191 lab=vss}
C {lab_pin.sym} 1000 1280 0 1 {name=l3192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 970 0 0 {name=M201 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 940 0 1 {name=l3193 lab=series_n0_1}
C {lab_pin.sym} 1040 970 0 0 {name=l3194 lab=vss}
C {lab_pin.sym} 1080 1000 0 1 {name=l3195 lab=vss}
C {lab_pin.sym} 1080 970 0 1 {name=l3196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1060 0 0 {name=M202 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1030 0 1 {name=l3197 lab=series_n0_2}
C {lab_pin.sym} 1040 1060 0 0 {name=l3198 lab=vss}
C {lab_pin.sym} 1080 1090 0 1 {name=l3199 lab=vss}
C {lab_pin.sym} 1080 1060 0 1 {name=l3200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1150 0 0 {name=M203 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1120 0 1 {name=l3201 lab=series_n0_3}
C {lab_pin.sym} 1040 1150 0 0 {name=l3202 lab=vss}
C {lab_pin.sym} 1080 1180 0 1 {name=l3203 lab=vss}
C {lab_pin.sym} 1080 1150 0 1 {name=l3204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1240 0 0 {name=M204 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1210 0 1 {name=l3205 lab=series_n0_4}
C {lab_pin.sym} 1040 1240 0 0 {name=l3206 lab=vss}
C {lab_pin.sym} 1080 1270 0 1 {name=l3207 lab=vss}
C {lab_pin.sym} 1080 1240 0 1 {name=l3208 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 940 0 0 {name=C210 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 910 0 0 {name=l3209 lab=drain_n}
C {lab_pin.sym} 1160 970 0 0 {name=l3210 lab=series_n1_1}
C {sg13g2_pr/cap_cmim.sym} 1160 1000 0 0 {name=C211 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 1030 0 0 {name=l3211 lab=series_n1_2}
C {sg13g2_pr/cap_cmim.sym} 1160 1060 0 0 {name=C212 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 1090 0 0 {name=l3212 lab=series_n1_3}
C {sg13g2_pr/cap_cmim.sym} 1160 1120 0 0 {name=C213 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 1150 0 0 {name=l3213 lab=series_n1_4}
C {sg13g2_pr/cap_cmim.sym} 1160 1180 0 0 {name=C214 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 1160 1210 0 0 {name=l3214 lab=bottom_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1280 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1250 0 1 {name=l3215 lab=bottom_n1}
C {lab_pin.sym} 1120 1280 0 0 {name=l3216 lab=trim_inverted1}
C {lab_pin.sym} 1160 1310 0 1 {name=l3217 lab=vss}
C {lab_pin.sym} 1160 1280 0 1 {name=l3218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 970 0 0 {name=M211 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 940 0 1 {name=l3219 lab=series_n1_1}
C {lab_pin.sym} 1200 970 0 0 {name=l3220 lab=vss}
C {lab_pin.sym} 1240 1000 0 1 {name=l3221 lab=vss}
C {lab_pin.sym} 1240 970 0 1 {name=l3222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1060 0 0 {name=M212 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1030 0 1 {name=l3223 lab=series_n1_2}
C {lab_pin.sym} 1200 1060 0 0 {name=l3224 lab=vss}
C {lab_pin.sym} 1240 1090 0 1 {name=l3225 lab=vss}
C {lab_pin.sym} 1240 1060 0 1 {name=l3226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1150 0 0 {name=M213 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1120 0 1 {name=l3227 lab=series_n1_3}
C {lab_pin.sym} 1200 1150 0 0 {name=l3228 lab=vss}
C {lab_pin.sym} 1240 1180 0 1 {name=l3229 lab=vss}
C {lab_pin.sym} 1240 1150 0 1 {name=l3230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1240 0 0 {name=M214 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1210 0 1 {name=l3231 lab=series_n1_4}
C {lab_pin.sym} 1200 1240 0 0 {name=l3232 lab=vss}
C {lab_pin.sym} 1240 1270 0 1 {name=l3233 lab=vss}
C {lab_pin.sym} 1240 1240 0 1 {name=l3234 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 940 0 0 {name=C220 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 910 0 0 {name=l3235 lab=drain_n}
C {lab_pin.sym} 1320 970 0 0 {name=l3236 lab=series_n2_1}
C {sg13g2_pr/cap_cmim.sym} 1320 1000 0 0 {name=C221 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l3237 lab=series_n2_2}
C {sg13g2_pr/cap_cmim.sym} 1320 1060 0 0 {name=C222 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 0 {name=l3238 lab=series_n2_3}
C {sg13g2_pr/cap_cmim.sym} 1320 1120 0 0 {name=C223 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 1150 0 0 {name=l3239 lab=series_n2_4}
C {sg13g2_pr/cap_cmim.sym} 1320 1180 0 0 {name=C224 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1320 1210 0 0 {name=l3240 lab=bottom_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1280 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1250 0 1 {name=l3241 lab=bottom_n2}
C {lab_pin.sym} 1280 1280 0 0 {name=l3242 lab=trim_inverted2}
C {lab_pin.sym} 1320 1310 0 1 {name=l3243 lab=vss}
C {lab_pin.sym} 1320 1280 0 1 {name=l3244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 970 0 0 {name=M221 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 940 0 1 {name=l3245 lab=series_n2_1}
C {lab_pin.sym} 1360 970 0 0 {name=l3246 lab=vss}
C {lab_pin.sym} 1400 1000 0 1 {name=l3247 lab=vss}
C {lab_pin.sym} 1400 970 0 1 {name=l3248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1060 0 0 {name=M222 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1030 0 1 {name=l3249 lab=series_n2_2}
C {lab_pin.sym} 1360 1060 0 0 {name=l3250 lab=vss}
C {lab_pin.sym} 1400 1090 0 1 {name=l3251 lab=vss}
C {lab_pin.sym} 1400 1060 0 1 {name=l3252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1150 0 0 {name=M223 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1120 0 1 {name=l3253 lab=series_n2_3}
C {lab_pin.sym} 1360 1150 0 0 {name=l3254 lab=vss}
C {lab_pin.sym} 1400 1180 0 1 {name=l3255 lab=vss}
C {lab_pin.sym} 1400 1150 0 1 {name=l3256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1240 0 0 {name=M224 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1210 0 1 {name=l3257 lab=series_n2_4}
C {lab_pin.sym} 1360 1240 0 0 {name=l3258 lab=vss}
C {lab_pin.sym} 1400 1270 0 1 {name=l3259 lab=vss}
C {lab_pin.sym} 1400 1240 0 1 {name=l3260 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1480 940 0 0 {name=C230 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 910 0 0 {name=l3261 lab=drain_n}
C {lab_pin.sym} 1480 970 0 0 {name=l3262 lab=series_n3_1}
C {sg13g2_pr/cap_cmim.sym} 1480 1000 0 0 {name=C231 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 0 {name=l3263 lab=series_n3_2}
C {sg13g2_pr/cap_cmim.sym} 1480 1060 0 0 {name=C232 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 1090 0 0 {name=l3264 lab=series_n3_3}
C {sg13g2_pr/cap_cmim.sym} 1480 1120 0 0 {name=C233 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 1150 0 0 {name=l3265 lab=series_n3_4}
C {sg13g2_pr/cap_cmim.sym} 1480 1180 0 0 {name=C234 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1480 1210 0 0 {name=l3266 lab=bottom_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1280 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1250 0 1 {name=l3267 lab=bottom_n3}
C {lab_pin.sym} 1440 1280 0 0 {name=l3268 lab=trim_inverted3}
C {lab_pin.sym} 1480 1310 0 1 {name=l3269 lab=vss}
C {lab_pin.sym} 1480 1280 0 1 {name=l3270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 970 0 0 {name=M231 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 940 0 1 {name=l3271 lab=series_n3_1}
C {lab_pin.sym} 1520 970 0 0 {name=l3272 lab=vss}
C {lab_pin.sym} 1560 1000 0 1 {name=l3273 lab=vss}
C {lab_pin.sym} 1560 970 0 1 {name=l3274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1060 0 0 {name=M232 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1030 0 1 {name=l3275 lab=series_n3_2}
C {lab_pin.sym} 1520 1060 0 0 {name=l3276 lab=vss}
C {lab_pin.sym} 1560 1090 0 1 {name=l3277 lab=vss}
C {lab_pin.sym} 1560 1060 0 1 {name=l3278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1150 0 0 {name=M233 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1120 0 1 {name=l3279 lab=series_n3_3}
C {lab_pin.sym} 1520 1150 0 0 {name=l3280 lab=vss}
C {lab_pin.sym} 1560 1180 0 1 {name=l3281 lab=vss}
C {lab_pin.sym} 1560 1150 0 1 {name=l3282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1240 0 0 {name=M234 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1210 0 1 {name=l3283 lab=series_n3_4}
C {lab_pin.sym} 1520 1240 0 0 {name=l3284 lab=vss}
C {lab_pin.sym} 1560 1270 0 1 {name=l3285 lab=vss}
C {lab_pin.sym} 1560 1240 0 1 {name=l3286 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1640 940 0 0 {name=C240 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 910 0 0 {name=l3287 lab=drain_n}
C {lab_pin.sym} 1640 970 0 0 {name=l3288 lab=series_n4_1}
C {sg13g2_pr/cap_cmim.sym} 1640 1000 0 0 {name=C241 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 1030 0 0 {name=l3289 lab=series_n4_2}
C {sg13g2_pr/cap_cmim.sym} 1640 1060 0 0 {name=C242 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 1090 0 0 {name=l3290 lab=series_n4_3}
C {sg13g2_pr/cap_cmim.sym} 1640 1120 0 0 {name=C243 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 1150 0 0 {name=l3291 lab=series_n4_4}
C {sg13g2_pr/cap_cmim.sym} 1640 1180 0 0 {name=C244 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1640 1210 0 0 {name=l3292 lab=bottom_n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1280 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1250 0 1 {name=l3293 lab=bottom_n4}
C {lab_pin.sym} 1600 1280 0 0 {name=l3294 lab=trim_inverted4}
C {lab_pin.sym} 1640 1310 0 1 {name=l3295 lab=vss}
C {lab_pin.sym} 1640 1280 0 1 {name=l3296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 970 0 0 {name=M241 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 940 0 1 {name=l3297 lab=series_n4_1}
C {lab_pin.sym} 1680 970 0 0 {name=l3298 lab=vss}
C {lab_pin.sym} 1720 1000 0 1 {name=l3299 lab=vss}
C {lab_pin.sym} 1720 970 0 1 {name=l3300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1060 0 0 {name=M242 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 1 {name=l3301 lab=series_n4_2}
C {lab_pin.sym} 1680 1060 0 0 {name=l3302 lab=vss}
C {lab_pin.sym} 1720 1090 0 1 {name=l3303 lab=vss}
C {lab_pin.sym} 1720 1060 0 1 {name=l3304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1150 0 0 {name=M243 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1120 0 1 {name=l3305 lab=series_n4_3}
C {lab_pin.sym} 1680 1150 0 0 {name=l3306 lab=vss}
C {lab_pin.sym} 1720 1180 0 1 {name=l3307 lab=vss}
C {lab_pin.sym} 1720 1150 0 1 {name=l3308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1240 0 0 {name=M244 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1210 0 1 {name=l3309 lab=series_n4_4}
C {lab_pin.sym} 1680 1240 0 0 {name=l3310 lab=vss}
C {lab_pin.sym} 1720 1270 0 1 {name=l3311 lab=vss}
C {lab_pin.sym} 1720 1240 0 1 {name=l3312 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 940 0 0 {name=C250 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 910 0 0 {name=l3313 lab=drain_n}
C {lab_pin.sym} 1800 970 0 0 {name=l3314 lab=series_n5_1}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=C251 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 1030 0 0 {name=l3315 lab=series_n5_2}
C {sg13g2_pr/cap_cmim.sym} 1800 1060 0 0 {name=C252 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 1090 0 0 {name=l3316 lab=series_n5_3}
C {sg13g2_pr/cap_cmim.sym} 1800 1120 0 0 {name=C253 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 1150 0 0 {name=l3317 lab=series_n5_4}
C {sg13g2_pr/cap_cmim.sym} 1800 1180 0 0 {name=C254 model=cap_cmim w=1.14u l=1.15u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 1210 0 0 {name=l3318 lab=bottom_n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1280 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1250 0 1 {name=l3319 lab=bottom_n5}
C {lab_pin.sym} 1760 1280 0 0 {name=l3320 lab=trim_inverted5}
C {lab_pin.sym} 1800 1310 0 1 {name=l3321 lab=vss}
C {lab_pin.sym} 1800 1280 0 1 {name=l3322 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 970 0 0 {name=M251 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 940 0 1 {name=l3323 lab=series_n5_1}
C {lab_pin.sym} 1840 970 0 0 {name=l3324 lab=vss}
C {lab_pin.sym} 1880 1000 0 1 {name=l3325 lab=vss}
C {lab_pin.sym} 1880 970 0 1 {name=l3326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1060 0 0 {name=M252 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1030 0 1 {name=l3327 lab=series_n5_2}
C {lab_pin.sym} 1840 1060 0 0 {name=l3328 lab=vss}
C {lab_pin.sym} 1880 1090 0 1 {name=l3329 lab=vss}
C {lab_pin.sym} 1880 1060 0 1 {name=l3330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1150 0 0 {name=M253 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1120 0 1 {name=l3331 lab=series_n5_3}
C {lab_pin.sym} 1840 1150 0 0 {name=l3332 lab=vss}
C {lab_pin.sym} 1880 1180 0 1 {name=l3333 lab=vss}
C {lab_pin.sym} 1880 1150 0 1 {name=l3334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1240 0 0 {name=M254 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1210 0 1 {name=l3335 lab=series_n5_4}
C {lab_pin.sym} 1840 1240 0 0 {name=l3336 lab=vss}
C {lab_pin.sym} 1880 1270 0 1 {name=l3337 lab=vss}
C {lab_pin.sym} 1880 1240 0 1 {name=l3338 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1960 940 0 0 {name=C260 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 910 0 0 {name=l3339 lab=drain_n}
C {lab_pin.sym} 1960 970 0 0 {name=l3340 lab=series_n_fixed_1}
C {sg13g2_pr/cap_cmim.sym} 1960 1000 0 0 {name=C261 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 1030 0 0 {name=l3341 lab=series_n_fixed_2}
C {sg13g2_pr/cap_cmim.sym} 1960 1060 0 0 {name=C262 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 1090 0 0 {name=l3342 lab=series_n_fixed_3}
C {sg13g2_pr/cap_cmim.sym} 1960 1120 0 0 {name=C263 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 1150 0 0 {name=l3343 lab=series_n_fixed_4}
C {sg13g2_pr/cap_cmim.sym} 1960 1180 0 0 {name=C264 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 1210 0 0 {name=l3344 lab=bottom_n_fixed}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1280 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 1250 0 1 {name=l3345 lab=bottom_n_fixed}
C {lab_pin.sym} 1920 1280 0 0 {name=l3346 lab=vdd}
C {lab_pin.sym} 1960 1310 0 1 {name=l3347 lab=vss}
C {lab_pin.sym} 1960 1280 0 1 {name=l3348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 970 0 0 {name=M261 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 940 0 1 {name=l3349 lab=series_n_fixed_1}
C {lab_pin.sym} 2000 970 0 0 {name=l3350 lab=vss}
C {lab_pin.sym} 2040 1000 0 1 {name=l3351 lab=vss}
C {lab_pin.sym} 2040 970 0 1 {name=l3352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1060 0 0 {name=M262 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1030 0 1 {name=l3353 lab=series_n_fixed_2}
C {lab_pin.sym} 2000 1060 0 0 {name=l3354 lab=vss}
C {lab_pin.sym} 2040 1090 0 1 {name=l3355 lab=vss}
C {lab_pin.sym} 2040 1060 0 1 {name=l3356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1150 0 0 {name=M263 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1120 0 1 {name=l3357 lab=series_n_fixed_3}
C {lab_pin.sym} 2000 1150 0 0 {name=l3358 lab=vss}
C {lab_pin.sym} 2040 1180 0 1 {name=l3359 lab=vss}
C {lab_pin.sym} 2040 1150 0 1 {name=l3360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1240 0 0 {name=M264 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1210 0 1 {name=l3361 lab=series_n_fixed_4}
C {lab_pin.sym} 2000 1240 0 0 {name=l3362 lab=vss}
C {lab_pin.sym} 2040 1270 0 1 {name=l3363 lab=vss}
C {lab_pin.sym} 2040 1240 0 1 {name=l3364 lab=vss}
T {drain_n carries the inverted code and one cell held on, so code 32 is balanced and a step
moves both nodes. A one-sided bank lost range at the top codes and left it off centre.} 960 1340 0 0 0.25 0.25 {}

T {TRIM INVERTERS} 2200 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 280 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 250 0 1 {name=l3365 lab=vdd}
C {lab_pin.sym} 2220 280 0 0 {name=l3366 lab=trim[0]}
C {lab_pin.sym} 2260 310 0 1 {name=l3367 lab=trim_inverted0}
C {lab_pin.sym} 2260 280 0 1 {name=l3368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 400 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 370 0 1 {name=l3369 lab=trim_inverted0}
C {lab_pin.sym} 2220 400 0 0 {name=l3370 lab=trim[0]}
C {lab_pin.sym} 2260 430 0 1 {name=l3371 lab=vss}
C {lab_pin.sym} 2260 400 0 1 {name=l3372 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 280 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l3373 lab=vdd}
C {lab_pin.sym} 2380 280 0 0 {name=l3374 lab=trim[1]}
C {lab_pin.sym} 2420 310 0 1 {name=l3375 lab=trim_inverted1}
C {lab_pin.sym} 2420 280 0 1 {name=l3376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l3377 lab=trim_inverted1}
C {lab_pin.sym} 2380 400 0 0 {name=l3378 lab=trim[1]}
C {lab_pin.sym} 2420 430 0 1 {name=l3379 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l3380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 280 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 250 0 1 {name=l3381 lab=vdd}
C {lab_pin.sym} 2540 280 0 0 {name=l3382 lab=trim[2]}
C {lab_pin.sym} 2580 310 0 1 {name=l3383 lab=trim_inverted2}
C {lab_pin.sym} 2580 280 0 1 {name=l3384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 400 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 370 0 1 {name=l3385 lab=trim_inverted2}
C {lab_pin.sym} 2540 400 0 0 {name=l3386 lab=trim[2]}
C {lab_pin.sym} 2580 430 0 1 {name=l3387 lab=vss}
C {lab_pin.sym} 2580 400 0 1 {name=l3388 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 280 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 250 0 1 {name=l3389 lab=vdd}
C {lab_pin.sym} 2700 280 0 0 {name=l3390 lab=trim[3]}
C {lab_pin.sym} 2740 310 0 1 {name=l3391 lab=trim_inverted3}
C {lab_pin.sym} 2740 280 0 1 {name=l3392 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 400 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 370 0 1 {name=l3393 lab=trim_inverted3}
C {lab_pin.sym} 2700 400 0 0 {name=l3394 lab=trim[3]}
C {lab_pin.sym} 2740 430 0 1 {name=l3395 lab=vss}
C {lab_pin.sym} 2740 400 0 1 {name=l3396 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 280 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 250 0 1 {name=l3397 lab=vdd}
C {lab_pin.sym} 2860 280 0 0 {name=l3398 lab=trim[4]}
C {lab_pin.sym} 2900 310 0 1 {name=l3399 lab=trim_inverted4}
C {lab_pin.sym} 2900 280 0 1 {name=l3400 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 400 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 370 0 1 {name=l3401 lab=trim_inverted4}
C {lab_pin.sym} 2860 400 0 0 {name=l3402 lab=trim[4]}
C {lab_pin.sym} 2900 430 0 1 {name=l3403 lab=vss}
C {lab_pin.sym} 2900 400 0 1 {name=l3404 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 280 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 250 0 1 {name=l3405 lab=vdd}
C {lab_pin.sym} 3020 280 0 0 {name=l3406 lab=trim[5]}
C {lab_pin.sym} 3060 310 0 1 {name=l3407 lab=trim_inverted5}
C {lab_pin.sym} 3060 280 0 1 {name=l3408 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 400 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 370 0 1 {name=l3409 lab=trim_inverted5}
C {lab_pin.sym} 3020 400 0 0 {name=l3410 lab=trim[5]}
C {lab_pin.sym} 3060 430 0 1 {name=l3411 lab=vss}
C {lab_pin.sym} 3060 400 0 1 {name=l3412 lab=vss}
T {Static, so small} 2200 460 0 0 0.25 0.25 {}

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
