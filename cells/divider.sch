v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=ck_even}
C {ipin.sym} -900 -770 0 0 {name=p2 lab=ck_odd}
C {opin.sym} -900 -740 0 0 {name=p3 lab=clk250}
C {opin.sym} -900 -710 0 0 {name=p4 lab=even0}
C {opin.sym} -900 -680 0 0 {name=p5 lab=even1}
C {opin.sym} -900 -650 0 0 {name=p6 lab=even2}
C {opin.sym} -900 -620 0 0 {name=p7 lab=even3}
C {opin.sym} -900 -590 0 0 {name=p8 lab=odd0}
C {opin.sym} -900 -560 0 0 {name=p9 lab=odd1}
C {opin.sym} -900 -530 0 0 {name=p10 lab=odd2}
C {opin.sym} -900 -500 0 0 {name=p11 lab=odd3}
C {opin.sym} -900 -470 0 0 {name=p12 lab=word}
C {iopin.sym} -900 -440 0 0 {name=p13 lab=vdd}
C {iopin.sym} -900 -410 0 0 {name=p14 lab=vss}
T {JOHNSON COUNTER} -300 -560 0 0 0.3 0.3 {}
T {A two-stage Johnson counter built as four latches on alternate phases. first_next and second_next are open while ck_odd is high, first and second while ck_even is high.} -300 -520 0 0 0.25 0.25 {}
T {first, second step through 11, 01, 00, 10 on ck_even, and first_next, second_next run half a period ahead. Every state is in the loop, so it starts from any state without reset.} -300 -490 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} -200 -400 0 0 {name=xfirst_next VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 -380 0 0 {name=l15 sig_type=std_logic lab=second_n}
C {lab_pin.sym} -290 -420 0 0 {name=l16 sig_type=std_logic lab=ck_odd}
C {lab_pin.sym} -110 -420 0 1 {name=l17 sig_type=std_logic lab=first_next}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 200 -400 0 0 {name=xfirst VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 -380 0 0 {name=l18 sig_type=std_logic lab=first_next}
C {lab_pin.sym} 110 -420 0 0 {name=l19 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} 290 -420 0 1 {name=l20 sig_type=std_logic lab=first}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 600 -400 0 0 {name=xsecond_next VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -380 0 0 {name=l21 sig_type=std_logic lab=first}
C {lab_pin.sym} 510 -420 0 0 {name=l22 sig_type=std_logic lab=ck_odd}
C {lab_pin.sym} 690 -420 0 1 {name=l23 sig_type=std_logic lab=second_next}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1000 -400 0 0 {name=xsecond VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -380 0 0 {name=l24 sig_type=std_logic lab=second_next}
C {lab_pin.sym} 910 -420 0 0 {name=l25 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} 1090 -420 0 1 {name=l26 sig_type=std_logic lab=second}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -520 0 0 {name=xfirst_n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 -520 0 0 {name=l27 sig_type=std_logic lab=first}
C {lab_pin.sym} 1440 -520 0 1 {name=l28 sig_type=std_logic lab=first_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -420 0 0 {name=xsecond_n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 -420 0 0 {name=l29 sig_type=std_logic lab=second}
C {lab_pin.sym} 1440 -420 0 1 {name=l30 sig_type=std_logic lab=second_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -320 0 0 {name=xfirst_next_n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 -320 0 0 {name=l31 sig_type=std_logic lab=first_next}
C {lab_pin.sym} 1440 -320 0 1 {name=l32 sig_type=std_logic lab=first_next_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -220 0 0 {name=xsecond_next_n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 -220 0 0 {name=l33 sig_type=std_logic lab=second_next}
C {lab_pin.sym} 1440 -220 0 1 {name=l34 sig_type=std_logic lab=second_next_n}
T {EVEN WINDOWS} -300 -240 0 0 0.3 0.3 {}
T {High while ck_even is low in one cycle of four. first and second change just after ck_even rises, while every nor3 output is held low, so no window can glitch.} -300 -200 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -200 -80 0 0 {name=xwindow_even0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -260 -120 0 0 {name=l35 sig_type=std_logic lab=first_n}
C {lab_pin.sym} -260 -80 0 0 {name=l36 sig_type=std_logic lab=second_n}
C {lab_pin.sym} -260 -40 0 0 {name=l37 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} -140 -80 0 1 {name=l38 sig_type=std_logic lab=even0}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 200 -80 0 0 {name=xwindow_even1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 -120 0 0 {name=l39 sig_type=std_logic lab=first}
C {lab_pin.sym} 140 -80 0 0 {name=l40 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 140 -40 0 0 {name=l41 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} 260 -80 0 1 {name=l42 sig_type=std_logic lab=even1}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 600 -80 0 0 {name=xwindow_even2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -120 0 0 {name=l43 sig_type=std_logic lab=first}
C {lab_pin.sym} 540 -80 0 0 {name=l44 sig_type=std_logic lab=second}
C {lab_pin.sym} 540 -40 0 0 {name=l45 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} 660 -80 0 1 {name=l46 sig_type=std_logic lab=even2}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1000 -80 0 0 {name=xwindow_even3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 -120 0 0 {name=l47 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 940 -80 0 0 {name=l48 sig_type=std_logic lab=second}
C {lab_pin.sym} 940 -40 0 0 {name=l49 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} 1060 -80 0 1 {name=l50 sig_type=std_logic lab=even3}
T {ODD WINDOWS} -300 60 0 0 0.3 0.3 {}
T {High while ck_odd is low in one cycle of four. first_next and second_next change just after ck_odd rises.} -300 100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -200 220 0 0 {name=xwindow_odd0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -260 180 0 0 {name=l51 sig_type=std_logic lab=first_next}
C {lab_pin.sym} -260 220 0 0 {name=l52 sig_type=std_logic lab=second_next_n}
C {lab_pin.sym} -260 260 0 0 {name=l53 sig_type=std_logic lab=ck_odd}
C {lab_pin.sym} -140 220 0 1 {name=l54 sig_type=std_logic lab=odd0}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 200 220 0 0 {name=xwindow_odd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 180 0 0 {name=l55 sig_type=std_logic lab=first_next}
C {lab_pin.sym} 140 220 0 0 {name=l56 sig_type=std_logic lab=second_next}
C {lab_pin.sym} 140 260 0 0 {name=l57 sig_type=std_logic lab=ck_odd}
C {lab_pin.sym} 260 220 0 1 {name=l58 sig_type=std_logic lab=odd1}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 600 220 0 0 {name=xwindow_odd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 180 0 0 {name=l59 sig_type=std_logic lab=first_next_n}
C {lab_pin.sym} 540 220 0 0 {name=l60 sig_type=std_logic lab=second_next}
C {lab_pin.sym} 540 260 0 0 {name=l61 sig_type=std_logic lab=ck_odd}
C {lab_pin.sym} 660 220 0 1 {name=l62 sig_type=std_logic lab=odd2}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1000 220 0 0 {name=xwindow_odd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 180 0 0 {name=l63 sig_type=std_logic lab=first_next_n}
C {lab_pin.sym} 940 220 0 0 {name=l64 sig_type=std_logic lab=second_next_n}
C {lab_pin.sym} 940 260 0 0 {name=l65 sig_type=std_logic lab=ck_odd}
C {lab_pin.sym} 1060 220 0 1 {name=l66 sig_type=std_logic lab=odd3}
T {WORD WINDOW} 1500 60 0 0 0.3 0.3 {}
T {High while ck_even is high in the cycle of odd3.} 1500 100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 1600 220 0 0 {name=xwindow_word VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 180 0 0 {name=l67 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} 1540 220 0 0 {name=l68 sig_type=std_logic lab=first_next}
C {lab_pin.sym} 1540 260 0 0 {name=l69 sig_type=std_logic lab=second_next}
C {lab_pin.sym} 1660 220 0 1 {name=l70 sig_type=std_logic lab=word}
T {CLK250} -300 360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -200 440 0 0 {name=xclk250 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 440 0 0 {name=l71 sig_type=std_logic lab=second}
C {lab_pin.sym} -160 440 0 1 {name=l72 sig_type=std_logic lab=clk250}
T {clk250 falls as second rises, at the ck_even edge that opens the word window, so the word follows it by the and3_2 and output latch delays less the inv_2 delay.} -300 500 0 0 0.25 0.25 {}
T {WIRE} 1300 360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1400 460 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1400 430 0 0 {name=l73 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1400 490 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 460 0 0 {name=C2 model=cparasitic C=18f spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l75 sig_type=std_logic lab=word}
C {lab_pin.sym} 1520 490 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 460 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1640 430 0 0 {name=l77 sig_type=std_logic lab=even0}
C {lab_pin.sym} 1640 490 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 460 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l79 sig_type=std_logic lab=even1}
C {lab_pin.sym} 1760 490 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 460 0 0 {name=C5 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1880 430 0 0 {name=l81 sig_type=std_logic lab=even2}
C {lab_pin.sym} 1880 490 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 460 0 0 {name=C6 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2000 430 0 0 {name=l83 sig_type=std_logic lab=even3}
C {lab_pin.sym} 2000 490 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 460 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l85 sig_type=std_logic lab=odd0}
C {lab_pin.sym} 2120 490 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 460 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 430 0 0 {name=l87 sig_type=std_logic lab=odd1}
C {lab_pin.sym} 2240 490 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2360 460 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2360 430 0 0 {name=l89 sig_type=std_logic lab=odd2}
C {lab_pin.sym} 2360 490 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2480 460 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2480 430 0 0 {name=l91 sig_type=std_logic lab=odd3}
C {lab_pin.sym} 2480 490 0 0 {name=l92 sig_type=std_logic lab=vss}
T {dlhq_1 in the counter, so that its four stages are also the enable latches of every window gate, as in a kit clock gate, without nine lgcp_1.} -300 565 0 0 0.25 0.25 {}
T {inv_1 for the inverse counter bits, which each drive two gate inputs. second_n also closes the counter loop.} -300 595 0 0 0.25 0.25 {}
T {nor3_1 merges the two-bit decode with the clock (6 transistors). Its output falls through one NMOS as the clock rises, so a capture latch closes 30 to 60 ps after the edge that launches the next symbol.} -300 625 0 0 0.25 0.25 {}
T {The clock is on C, the PMOS next to the output. The slow nor3 rise only delays the opening, and the data has settled by then.} -300 655 0 0 0.25 0.25 {}
T {nor3_2 for odd3, because the newest odd symbol must pass its capture latch and the output latch within the word window, and its opening sets the output latch setup.} -300 685 0 0 0.25 0.25 {}
T {and3_2 for the word window, which drives twenty latch gates and opens on the clock edge that clk250 follows. inv_2 on clk250, which drives the logic's clock tree.} -300 715 0 0 0.25 0.25 {}
T {Wire at 0.15 fF/um, with clk250 100 um to the logic, word 120 um along the output latches, capture windows 40 um and 30 um along their latches.} -300 745 0 0 0.25 0.25 {}
