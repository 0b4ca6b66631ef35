v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MOS junction areas are left at 0, so the kit model computes as/ad/ps/pd from w and ng} 80 -120 0 0 0.3 0.3 {}
T {Wire loads: outp/outn and drain_p/drain_n as the drawn even bank extracts them, 10 um on every other port at 0.15 fF/um} 80 1260 0 0 0.3 0.3 {}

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
T {M11 and M12 bring drain_p and drain_n, which carry the trim units, within 2.5 mV of vdd by the end
of the low phase at slow, at codes 0, 32 and 63. M9 and M10 bring the outputs within 0.1 mV,
so no decision leaks into the next.} 60 400 0 0 0.25 0.25 {}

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
T {Sized for decision time: at slow, with 5 mV at the input, the drawn bank's slicers split outp and
outn by half the supply 345 ps after the clock's 50 % point, inside the 500 ps half period.} 300 460 0 0 0.25 0.25 {}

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
T {0.8 um2 a device keeps the untrimmed offset inside the trim range (15 mV sigma and 36 mV at most
over the slicer bench's 20 samples at tt, front end included). The threshold pair copies the input pair
with its gates crossed, so the trip point is inp - inn = thp - thn.} 180 560 0 0 0.25 0.25 {}

T {TAIL} 380 620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 380 700 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 420 730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l52 lab=vss}
T {Twice an input device, so the tail node stays low while both pairs conduct} 440 760 0 0 0.25 0.25 {}

T {TRIM ON DRAIN_P} 960 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 1020 270 0 1 {name=l402 lab=drive_p0}
C {lab_pin.sym} 980 240 0 0 {name=l403 lab=trim[0]}
C {lab_pin.sym} 1020 240 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l405 lab=drive_p0}
C {lab_pin.sym} 1020 390 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 980 360 0 0 {name=l407 lab=trim[0]}
C {lab_pin.sym} 1020 360 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M80 l=0.20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l409 lab=drive_p0}
C {lab_pin.sym} 1220 330 0 1 {name=l410 lab=drive_p0}
C {lab_pin.sym} 1180 300 0 0 {name=l411 lab=drain_p}
C {lab_pin.sym} 1220 300 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 1460 270 0 1 {name=l414 lab=drive_p1}
C {lab_pin.sym} 1420 240 0 0 {name=l415 lab=trim[1]}
C {lab_pin.sym} 1460 240 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 360 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l417 lab=drive_p1}
C {lab_pin.sym} 1460 390 0 1 {name=l418 lab=vss}
C {lab_pin.sym} 1420 360 0 0 {name=l419 lab=trim[1]}
C {lab_pin.sym} 1460 360 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=M81 l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 270 0 1 {name=l421 lab=drive_p1}
C {lab_pin.sym} 1660 330 0 1 {name=l422 lab=drive_p1}
C {lab_pin.sym} 1620 300 0 0 {name=l423 lab=drain_p}
C {lab_pin.sym} 1660 300 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 240 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 210 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 1900 270 0 1 {name=l426 lab=drive_p2}
C {lab_pin.sym} 1860 240 0 0 {name=l427 lab=trim[2]}
C {lab_pin.sym} 1900 240 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 360 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 330 0 1 {name=l429 lab=drive_p2}
C {lab_pin.sym} 1900 390 0 1 {name=l430 lab=vss}
C {lab_pin.sym} 1860 360 0 0 {name=l431 lab=trim[2]}
C {lab_pin.sym} 1900 360 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=M82[1:0] l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l433 lab=drive_p2}
C {lab_pin.sym} 2100 330 0 1 {name=l434 lab=drive_p2}
C {lab_pin.sym} 2060 300 0 0 {name=l435 lab=drain_p}
C {lab_pin.sym} 2100 300 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 240 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 210 0 1 {name=l437 lab=vdd}
C {lab_pin.sym} 2340 270 0 1 {name=l438 lab=drive_p3}
C {lab_pin.sym} 2300 240 0 0 {name=l439 lab=trim[3]}
C {lab_pin.sym} 2340 240 0 1 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 360 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 330 0 1 {name=l441 lab=drive_p3}
C {lab_pin.sym} 2340 390 0 1 {name=l442 lab=vss}
C {lab_pin.sym} 2300 360 0 0 {name=l443 lab=trim[3]}
C {lab_pin.sym} 2340 360 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 300 0 0 {name=M83[3:0] l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 270 0 1 {name=l445 lab=drive_p3}
C {lab_pin.sym} 2540 330 0 1 {name=l446 lab=drive_p3}
C {lab_pin.sym} 2500 300 0 0 {name=l447 lab=drain_p}
C {lab_pin.sym} 2540 300 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 240 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 210 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} 2780 270 0 1 {name=l450 lab=drive_p4}
C {lab_pin.sym} 2740 240 0 0 {name=l451 lab=trim[4]}
C {lab_pin.sym} 2780 240 0 1 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 360 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 330 0 1 {name=l453 lab=drive_p4}
C {lab_pin.sym} 2780 390 0 1 {name=l454 lab=vss}
C {lab_pin.sym} 2740 360 0 0 {name=l455 lab=trim[4]}
C {lab_pin.sym} 2780 360 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 300 0 0 {name=M84[7:0] l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 270 0 1 {name=l457 lab=drive_p4}
C {lab_pin.sym} 2980 330 0 1 {name=l458 lab=drive_p4}
C {lab_pin.sym} 2940 300 0 0 {name=l459 lab=drain_p}
C {lab_pin.sym} 2980 300 0 1 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 240 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 210 0 1 {name=l461 lab=vdd}
C {lab_pin.sym} 3220 270 0 1 {name=l462 lab=drive_p5}
C {lab_pin.sym} 3180 240 0 0 {name=l463 lab=trim[5]}
C {lab_pin.sym} 3220 240 0 1 {name=l464 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 360 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l465 lab=drive_p5}
C {lab_pin.sym} 3220 390 0 1 {name=l466 lab=vss}
C {lab_pin.sym} 3180 360 0 0 {name=l467 lab=trim[5]}
C {lab_pin.sym} 3220 360 0 1 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=M85[15:0] l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 1 {name=l469 lab=drive_p5}
C {lab_pin.sym} 3420 330 0 1 {name=l470 lab=drive_p5}
C {lab_pin.sym} 3380 300 0 0 {name=l471 lab=drain_p}
C {lab_pin.sym} 3420 300 0 1 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 300 0 0 {name=M86 l=0.20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 270 0 1 {name=l473 lab=vdd}
C {lab_pin.sym} 3660 330 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 3620 300 0 0 {name=l475 lab=drain_p}
C {lab_pin.sym} 3660 300 0 1 {name=l476 lab=vss}

T {Each unit is a 0.15/0.20 um NMOS with its gate on the drain node and its source and drain on its own
bit's driver. With the driver low the channel forms and the unit adds its gate capacitance, with it
high only the overlap is left. At 0.13 um the overlap and fringe are most of a unit, and the drawn
bank's drain wiring cut the range to about 44 mV a side at slow. The 0.20 um channel switches more
charge: with 17 fF on each drain node the nominal trim sweep at slow ends 74 mV of threshold either
side of mid trim, against 37 mV with 0.13 um units.
Bit i is 2^i units, drawn from bit 1 up as 2^(i-1) instances of m=2. The kit draws one width and length
error for a whole instance, so a bit drawn as one m=32 instance moved by more than an LSB from the bits
below it.
drain_p takes the inverted bit, so a set bit loads drain_p and raises the trip point.} 960 420 0 0 0.25 0.25 {}

T {TRIM ON DRAIN_N} 960 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 680 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l477 lab=vdd}
C {lab_pin.sym} 1020 710 0 1 {name=l478 lab=trim_inverted0}
C {lab_pin.sym} 980 680 0 0 {name=l479 lab=trim[0]}
C {lab_pin.sym} 1020 680 0 1 {name=l480 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l481 lab=trim_inverted0}
C {lab_pin.sym} 1020 830 0 1 {name=l482 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l483 lab=trim[0]}
C {lab_pin.sym} 1020 800 0 1 {name=l484 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 680 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 650 0 1 {name=l485 lab=vdd}
C {lab_pin.sym} 1160 710 0 1 {name=l486 lab=drive_n0}
C {lab_pin.sym} 1120 680 0 0 {name=l487 lab=trim_inverted0}
C {lab_pin.sym} 1160 680 0 1 {name=l488 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 800 0 0 {name=M60 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 770 0 1 {name=l489 lab=drive_n0}
C {lab_pin.sym} 1160 830 0 1 {name=l490 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l491 lab=trim_inverted0}
C {lab_pin.sym} 1160 800 0 1 {name=l492 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=M90 l=0.20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 1 {name=l493 lab=drive_n0}
C {lab_pin.sym} 1320 770 0 1 {name=l494 lab=drive_n0}
C {lab_pin.sym} 1280 740 0 0 {name=l495 lab=drain_n}
C {lab_pin.sym} 1320 740 0 1 {name=l496 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 680 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 650 0 1 {name=l497 lab=vdd}
C {lab_pin.sym} 1460 710 0 1 {name=l498 lab=trim_inverted1}
C {lab_pin.sym} 1420 680 0 0 {name=l499 lab=trim[1]}
C {lab_pin.sym} 1460 680 0 1 {name=l500 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l501 lab=trim_inverted1}
C {lab_pin.sym} 1460 830 0 1 {name=l502 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l503 lab=trim[1]}
C {lab_pin.sym} 1460 800 0 1 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 680 0 0 {name=M71 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 650 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 1600 710 0 1 {name=l506 lab=drive_n1}
C {lab_pin.sym} 1560 680 0 0 {name=l507 lab=trim_inverted1}
C {lab_pin.sym} 1600 680 0 1 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 800 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l509 lab=drive_n1}
C {lab_pin.sym} 1600 830 0 1 {name=l510 lab=vss}
C {lab_pin.sym} 1560 800 0 0 {name=l511 lab=trim_inverted1}
C {lab_pin.sym} 1600 800 0 1 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 740 0 0 {name=M91 l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 710 0 1 {name=l513 lab=drive_n1}
C {lab_pin.sym} 1760 770 0 1 {name=l514 lab=drive_n1}
C {lab_pin.sym} 1720 740 0 0 {name=l515 lab=drain_n}
C {lab_pin.sym} 1760 740 0 1 {name=l516 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 680 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 650 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 1900 710 0 1 {name=l518 lab=trim_inverted2}
C {lab_pin.sym} 1860 680 0 0 {name=l519 lab=trim[2]}
C {lab_pin.sym} 1900 680 0 1 {name=l520 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l521 lab=trim_inverted2}
C {lab_pin.sym} 1900 830 0 1 {name=l522 lab=vss}
C {lab_pin.sym} 1860 800 0 0 {name=l523 lab=trim[2]}
C {lab_pin.sym} 1900 800 0 1 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 680 0 0 {name=M72 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 650 0 1 {name=l525 lab=vdd}
C {lab_pin.sym} 2040 710 0 1 {name=l526 lab=drive_n2}
C {lab_pin.sym} 2000 680 0 0 {name=l527 lab=trim_inverted2}
C {lab_pin.sym} 2040 680 0 1 {name=l528 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 800 0 0 {name=M62 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 770 0 1 {name=l529 lab=drive_n2}
C {lab_pin.sym} 2040 830 0 1 {name=l530 lab=vss}
C {lab_pin.sym} 2000 800 0 0 {name=l531 lab=trim_inverted2}
C {lab_pin.sym} 2040 800 0 1 {name=l532 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 740 0 0 {name=M92[1:0] l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 710 0 1 {name=l533 lab=drive_n2}
C {lab_pin.sym} 2200 770 0 1 {name=l534 lab=drive_n2}
C {lab_pin.sym} 2160 740 0 0 {name=l535 lab=drain_n}
C {lab_pin.sym} 2200 740 0 1 {name=l536 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 680 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 650 0 1 {name=l537 lab=vdd}
C {lab_pin.sym} 2340 710 0 1 {name=l538 lab=trim_inverted3}
C {lab_pin.sym} 2300 680 0 0 {name=l539 lab=trim[3]}
C {lab_pin.sym} 2340 680 0 1 {name=l540 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 800 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 770 0 1 {name=l541 lab=trim_inverted3}
C {lab_pin.sym} 2340 830 0 1 {name=l542 lab=vss}
C {lab_pin.sym} 2300 800 0 0 {name=l543 lab=trim[3]}
C {lab_pin.sym} 2340 800 0 1 {name=l544 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 680 0 0 {name=M73 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 650 0 1 {name=l545 lab=vdd}
C {lab_pin.sym} 2480 710 0 1 {name=l546 lab=drive_n3}
C {lab_pin.sym} 2440 680 0 0 {name=l547 lab=trim_inverted3}
C {lab_pin.sym} 2480 680 0 1 {name=l548 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 800 0 0 {name=M63 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 770 0 1 {name=l549 lab=drive_n3}
C {lab_pin.sym} 2480 830 0 1 {name=l550 lab=vss}
C {lab_pin.sym} 2440 800 0 0 {name=l551 lab=trim_inverted3}
C {lab_pin.sym} 2480 800 0 1 {name=l552 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 740 0 0 {name=M93[3:0] l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 710 0 1 {name=l553 lab=drive_n3}
C {lab_pin.sym} 2640 770 0 1 {name=l554 lab=drive_n3}
C {lab_pin.sym} 2600 740 0 0 {name=l555 lab=drain_n}
C {lab_pin.sym} 2640 740 0 1 {name=l556 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 680 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 650 0 1 {name=l557 lab=vdd}
C {lab_pin.sym} 2780 710 0 1 {name=l558 lab=trim_inverted4}
C {lab_pin.sym} 2740 680 0 0 {name=l559 lab=trim[4]}
C {lab_pin.sym} 2780 680 0 1 {name=l560 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 800 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 770 0 1 {name=l561 lab=trim_inverted4}
C {lab_pin.sym} 2780 830 0 1 {name=l562 lab=vss}
C {lab_pin.sym} 2740 800 0 0 {name=l563 lab=trim[4]}
C {lab_pin.sym} 2780 800 0 1 {name=l564 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 680 0 0 {name=M74 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 650 0 1 {name=l565 lab=vdd}
C {lab_pin.sym} 2920 710 0 1 {name=l566 lab=drive_n4}
C {lab_pin.sym} 2880 680 0 0 {name=l567 lab=trim_inverted4}
C {lab_pin.sym} 2920 680 0 1 {name=l568 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 800 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 770 0 1 {name=l569 lab=drive_n4}
C {lab_pin.sym} 2920 830 0 1 {name=l570 lab=vss}
C {lab_pin.sym} 2880 800 0 0 {name=l571 lab=trim_inverted4}
C {lab_pin.sym} 2920 800 0 1 {name=l572 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 740 0 0 {name=M94[7:0] l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 710 0 1 {name=l573 lab=drive_n4}
C {lab_pin.sym} 3080 770 0 1 {name=l574 lab=drive_n4}
C {lab_pin.sym} 3040 740 0 0 {name=l575 lab=drain_n}
C {lab_pin.sym} 3080 740 0 1 {name=l576 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 680 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 650 0 1 {name=l577 lab=vdd}
C {lab_pin.sym} 3220 710 0 1 {name=l578 lab=trim_inverted5}
C {lab_pin.sym} 3180 680 0 0 {name=l579 lab=trim[5]}
C {lab_pin.sym} 3220 680 0 1 {name=l580 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l581 lab=trim_inverted5}
C {lab_pin.sym} 3220 830 0 1 {name=l582 lab=vss}
C {lab_pin.sym} 3180 800 0 0 {name=l583 lab=trim[5]}
C {lab_pin.sym} 3220 800 0 1 {name=l584 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 680 0 0 {name=M75 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 650 0 1 {name=l585 lab=vdd}
C {lab_pin.sym} 3360 710 0 1 {name=l586 lab=drive_n5}
C {lab_pin.sym} 3320 680 0 0 {name=l587 lab=trim_inverted5}
C {lab_pin.sym} 3360 680 0 1 {name=l588 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 800 0 0 {name=M65 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 770 0 1 {name=l589 lab=drive_n5}
C {lab_pin.sym} 3360 830 0 1 {name=l590 lab=vss}
C {lab_pin.sym} 3320 800 0 0 {name=l591 lab=trim_inverted5}
C {lab_pin.sym} 3360 800 0 1 {name=l592 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 740 0 0 {name=M95[15:0] l=0.20u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 710 0 1 {name=l593 lab=drive_n5}
C {lab_pin.sym} 3520 770 0 1 {name=l594 lab=drive_n5}
C {lab_pin.sym} 3480 740 0 0 {name=l595 lab=drain_n}
C {lab_pin.sym} 3520 740 0 1 {name=l596 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 740 0 0 {name=M96 l=0.20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 710 0 1 {name=l597 lab=vss}
C {lab_pin.sym} 3660 770 0 1 {name=l598 lab=vss}
C {lab_pin.sym} 3620 740 0 0 {name=l599 lab=drain_n}
C {lab_pin.sym} 3660 740 0 1 {name=l600 lab=vss}

T {drain_n takes the bit itself through a minimum static inverter (M4i, M5i) and a driver, so a set bit
unloads drain_n. M86 holds one unit off at drain_p and M96 one on at drain_n, so both nodes carry
32 units on at code 32.} 960 880 0 0 0.25 0.25 {}

T {Every driver (M2i and M3i, M6i and M7i) is one minimum inverter a unit, so every unit charges its
channel through the same RC. At slow the nodes of bit 5 and bit 0 both move 8 mV while the slicer
decides. Units that shared a driver behind the trim pin's 4 kohm would move the pin while the slicer
integrates, and the larger bits would count for less than their weight.} 960 960 0 0 0.25 0.25 {}

T {WIRE LOADS} 80 1300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 1400 0 0 {name=C40 model=cparasitic C=5.5f spiceprefix=X}
C {lab_pin.sym} 100 1370 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 100 1430 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 1400 0 0 {name=C41 model=cparasitic C=5.5f spiceprefix=X}
C {lab_pin.sym} 180 1370 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 180 1430 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1560 0 0 {name=C53 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 100 1530 0 0 {name=l153 lab=drain_p}
C {lab_pin.sym} 100 1590 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 1560 0 0 {name=C54 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 180 1530 0 0 {name=l155 lab=drain_n}
C {lab_pin.sym} 180 1590 0 0 {name=l156 lab=vss}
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
