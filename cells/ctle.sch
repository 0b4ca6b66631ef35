v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -700 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -660 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -620 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -580 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -540 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=cal}
C {devices/iopin.sym} -600 -460 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -420 0 0 {name=p8 lab=vss}
T {MOS junction areas are left at 0, so the kit model computes them from w and ng.} -600 -340 0 0 0.25 0.25 {}
T {LOADS} 0 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R1
w=4u
l=4.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l10 sig_type=std_logic lab=outp}
T {310 ohm keeps the input pair out of triode at the slow corner, output common mode 0.87 V at tt} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=R2
w=4u
l=4.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l12 sig_type=std_logic lab=outn}
T {INPUT PAIR AND DEGENERATION} 0 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l15 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {twice the first cut: the lower Vgs lifts the tails' drains, which opens the common-mode window at ss from -40 to 105 C} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M2
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l19 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M18
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l24 sig_type=std_logic lab=vss}
T {half of M1 with source and drain on the far output cancels the gate-drain overlap of M1, which would leak data onto the outputs in cal} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M19
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=R3
w=2u
l=5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l29 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l30 sig_type=std_logic lab=sn}
T {685 ohm sets the DC gain} 860 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=C1
model=cap_cmim
w=15.5u
l=15.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l31 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l32 sig_type=std_logic lab=sn}
T {360 fF places the main zero near 650 MHz, sized with the wider pair on the pulse response at slow, tt and fast} 1260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -300 0 0 {name=R6
w=2u
l=11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l33 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l34 sig_type=std_logic lab=shelf}
T {1.47 kohm and C5 lift the gain from about 100 MHz, which cancels the long skin-effect tail of the channel} 1660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=C5
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l35 sig_type=std_logic lab=shelf}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l36 sig_type=std_logic lab=sn}
T {TAILS AND BIAS MIRROR} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3
l=0.5u
w=4u
ng=1
m=80
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l37 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} 20 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1 mA; four times the first cut's width, which brings Vdsat from 0.255 to 0.175 V at ss, 105 C} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4
l=0.5u
w=4u
ng=1
m=80
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l41 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} 420 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5
l=0.5u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l45 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 780 0 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {diode for the 50 uA bias, ratio 20 to each tail} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M17
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l49 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l50 sig_type=std_logic lab=incm}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l51 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1/20 replica of M1 holds M5 at the tail drain voltage, so the ratio of 20 holds} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l53 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l54 sig_type=std_logic lab=vss}
T {gate decoupling} 1260 -10 0 0 0.2 0.2 {}
T {CAL PAIR} 0 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l55 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l56 sig_type=std_logic lab=incm}
C {devices/lab_pin.sym} 20 330 0 0 {name=l57 sig_type=std_logic lab=sdp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l58 sig_type=std_logic lab=vss}
T {copy of the input pair with its own tails and degeneration, so its offset reaches the slicers with the normal gain} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M7
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l59 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l60 sig_type=std_logic lab=incm}
C {devices/lab_pin.sym} 420 330 0 0 {name=l61 sig_type=std_logic lab=sdn}
C {devices/lab_pin.sym} 420 300 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M8
l=0.5u
w=4u
ng=1
m=80
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l63 sig_type=std_logic lab=sdp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l64 sig_type=std_logic lab=nbd}
C {devices/lab_pin.sym} 820 330 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l66 sig_type=std_logic lab=vss}
T {1 mA in cal} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M20
l=0.5u
w=4u
ng=1
m=80
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l67 sig_type=std_logic lab=sdn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l68 sig_type=std_logic lab=nbd}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C3
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l71 sig_type=std_logic lab=nbd}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R7
w=2u
l=5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=l73 sig_type=std_logic lab=sdp}
C {devices/lab_pin.sym} 0 480 0 0 {name=l74 sig_type=std_logic lab=sdn}
T {R7, C12, R8 and C13 copy R3, C1, R6 and C5} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 450 0 0 {name=C12
model=cap_cmim
w=15.5u
l=15.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 420 0 0 {name=l75 sig_type=std_logic lab=sdp}
C {devices/lab_pin.sym} 400 480 0 0 {name=l76 sig_type=std_logic lab=sdn}
C {sg13g2_pr/rppd.sym} 800 450 0 0 {name=R8
w=2u
l=11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 800 420 0 0 {name=l77 sig_type=std_logic lab=sdp}
C {devices/lab_pin.sym} 800 480 0 0 {name=l78 sig_type=std_logic lab=shelfd}
C {sg13g2_pr/cap_cmim.sym} 1200 450 0 0 {name=C13
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l79 sig_type=std_logic lab=shelfd}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l80 sig_type=std_logic lab=sdn}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l81 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l82 sig_type=std_logic lab=incm}
T {20 kohm taps the input common mode with 0.25 % load on the termination} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R5
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l83 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 630 0 0 {name=l84 sig_type=std_logic lab=incm}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C4
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=incm}
C {devices/lab_pin.sym} 800 630 0 0 {name=l86 sig_type=std_logic lab=vss}
T {TAIL STEERING} 0 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l87 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} -20 900 0 0 {name=l88 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 900 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l91 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} 380 900 0 0 {name=l92 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 420 870 0 0 {name=l93 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 900 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l95 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} 780 900 0 0 {name=l96 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 820 930 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l99 sig_type=std_logic lab=nbd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l100 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 sig_type=std_logic lab=nbd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l104 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l105 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l107 sig_type=std_logic lab=nbd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l108 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l111 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l112 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l115 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l116 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l119 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l120 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {hold the input pair's sources at vdd in cal, which keeps M1 and M2 off; left floating, the sources were pumped by the data through C1 and leaked it onto the outputs} 1660 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M22
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l123 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l124 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M23
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l127 sig_type=std_logic lab=sdp}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l128 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {hold the cal pair's sources at vdd outside cal; as a floating island they stopped the lane's DC sweep under KLU} 2060 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M24
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l131 sig_type=std_logic lab=sdn}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l132 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=M25
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l135 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l136 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l137 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {300 to 400 ohm across the outputs in cal halves the slicers' kickback at the sampling instants; the input pair is off then, so it passes no data} 2460 890 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C6
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l139 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l140 sig_type=std_logic lab=vss}
T {20 um from the pad} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C7
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l141 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=C8
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l143 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l144 sig_type=std_logic lab=vss}
T {130 um to both slicer banks} 860 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=C9
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l145 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C10
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l147 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l148 sig_type=std_logic lab=vss}
T {70 um} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=C11
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l149 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l150 sig_type=std_logic lab=vss}
T {70 um} 460 1790 0 0 0.2 0.2 {}
