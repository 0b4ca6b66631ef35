v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MOS junction areas are left at 0, so the kit model computes as/ad/ps/pd from w and ng} 80 -120 0 0 0.3 0.3 {}
T {Wire loads: 50 um on q (to the capture flop), 10 um on qb, at 0.15 fF/um.
The s and r wires are counted on the strongarm outputs.} 400 560 0 0 0.3 0.3 {}

T {PORTS} -300 -60 0 0 0.4 0.4 {}
C {ipin.sym} -260 0 0 0 {name=p1 lab=s}
C {ipin.sym} -260 40 0 0 {name=p2 lab=r}
C {opin.sym} -180 80 0 0 {name=p3 lab=q}
C {opin.sym} -180 120 0 0 {name=p4 lab=qb}
C {iopin.sym} -260 160 0 1 {name=p5 lab=vdd}
C {iopin.sym} -260 200 0 1 {name=p6 lab=vss}

T {NAND SETTING Q} 80 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 40 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 10 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 140 70 0 1 {name=l2 lab=q}
C {lab_pin.sym} 100 40 0 0 {name=l3 lab=set_buffered}
C {lab_pin.sym} 140 40 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 40 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 10 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 70 0 1 {name=l6 lab=q}
C {lab_pin.sym} 240 40 0 0 {name=l7 lab=qb}
C {lab_pin.sym} 280 40 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 180 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 150 0 1 {name=l9 lab=q}
C {lab_pin.sym} 100 180 0 0 {name=l10 lab=set_buffered}
C {lab_pin.sym} 140 210 0 1 {name=l11 lab=stack_q}
C {lab_pin.sym} 140 180 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 300 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 270 0 1 {name=l13 lab=stack_q}
C {lab_pin.sym} 100 300 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 140 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 140 300 0 1 {name=l16 lab=vss}

T {NAND SETTING QB} 440 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 40 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 10 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 500 70 0 1 {name=l18 lab=qb}
C {lab_pin.sym} 460 40 0 0 {name=l19 lab=reset_buffered}
C {lab_pin.sym} 500 40 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 40 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 10 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 640 70 0 1 {name=l22 lab=qb}
C {lab_pin.sym} 600 40 0 0 {name=l23 lab=q}
C {lab_pin.sym} 640 40 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 180 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 150 0 1 {name=l25 lab=qb}
C {lab_pin.sym} 460 180 0 0 {name=l26 lab=reset_buffered}
C {lab_pin.sym} 500 210 0 1 {name=l27 lab=stack_qb}
C {lab_pin.sym} 500 180 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l29 lab=stack_qb}
C {lab_pin.sym} 460 300 0 0 {name=l30 lab=q}
C {lab_pin.sym} 500 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 500 300 0 1 {name=l32 lab=vss}
T {1.2 um NAND devices drive a flop D pin and 50 um of wire} 80 380 0 0 0.25 0.25 {}

T {WIRE LOADS} 400 620 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 500 720 0 0 {name=C1 model=cparasitic C=7.5f spiceprefix=X}
C {lab_pin.sym} 500 690 0 0 {name=l33 lab=q}
C {lab_pin.sym} 500 750 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 720 0 0 {name=C2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 580 690 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 580 750 0 0 {name=l36 lab=vss}

T {INPUT BUFFERS} -320 420 0 0 0.4 0.4 {}
T {Each input goes through two inverters before the NAND pair. A NAND gate's input capacitance
depends on the stored state, and driving it straight from the strongarm gave about 12 mV of
hysteresis. The first inverter presents the same load to outp and outn whatever q holds.} -320 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 600 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 570 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -260 630 0 1 {name=l41 lab=set_inverted}
C {lab_pin.sym} -300 600 0 0 {name=l42 lab=s}
C {lab_pin.sym} -260 600 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 720 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 690 0 1 {name=l44 lab=set_inverted}
C {lab_pin.sym} -300 720 0 0 {name=l45 lab=s}
C {lab_pin.sym} -260 750 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -260 720 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 600 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 570 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -120 630 0 1 {name=l49 lab=set_buffered}
C {lab_pin.sym} -160 600 0 0 {name=l50 lab=set_inverted}
C {lab_pin.sym} -120 600 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 720 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 690 0 1 {name=l52 lab=set_buffered}
C {lab_pin.sym} -160 720 0 0 {name=l53 lab=set_inverted}
C {lab_pin.sym} -120 750 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -120 720 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=reset_inverted}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=r}
C {lab_pin.sym} 20 600 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l60 lab=reset_inverted}
C {lab_pin.sym} -20 720 0 0 {name=l61 lab=r}
C {lab_pin.sym} 20 750 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 600 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 570 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 160 630 0 1 {name=l65 lab=reset_buffered}
C {lab_pin.sym} 120 600 0 0 {name=l66 lab=reset_inverted}
C {lab_pin.sym} 160 600 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 720 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 690 0 1 {name=l68 lab=reset_buffered}
C {lab_pin.sym} 120 720 0 0 {name=l69 lab=reset_inverted}
C {lab_pin.sym} 160 750 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 160 720 0 1 {name=l71 lab=vss}
T {0.6/0.3 um first stage keeps the load on outp and outn small and equal} -320 900 0 0 0.25 0.25 {}
