v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=ck}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=ck_hold}
C {ipin.sym} -600 -410 0 0 {name=p4 lab=clk250}
C {opin.sym} -600 -380 0 0 {name=p5 lab=q3}
C {opin.sym} -600 -350 0 0 {name=p6 lab=q2}
C {opin.sym} -600 -320 0 0 {name=p7 lab=q1}
C {opin.sym} -600 -290 0 0 {name=p8 lab=q0}
C {iopin.sym} -600 -260 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -230 0 0 {name=p10 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -200 -300 0 0 {name=xshift0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 -320 0 0 {name=l11 sig_type=std_logic lab=ck}
C {lab_pin.sym} -290 -300 0 0 {name=l12 sig_type=std_logic lab=d}
C {lab_pin.sym} -290 -280 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -110 -320 0 1 {name=l14 sig_type=std_logic lab=shift0}
C {lab_pin.sym} -110 -300 0 1 {name=l15 sig_type=std_logic lab=shift0_n}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} -200 -100 0 0 {name=xhold0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 -120 0 0 {name=l16 sig_type=std_logic lab=ck_hold}
C {lab_pin.sym} -290 -80 0 0 {name=l17 sig_type=std_logic lab=shift0}
C {lab_pin.sym} -110 -120 0 1 {name=l18 sig_type=std_logic lab=hold0}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} -200 100 0 0 {name=xout0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 80 0 0 {name=l19 sig_type=std_logic lab=clk250}
C {lab_pin.sym} -290 100 0 0 {name=l20 sig_type=std_logic lab=hold0}
C {lab_pin.sym} -290 120 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -110 80 0 1 {name=l22 sig_type=std_logic lab=q0}
C {sg13g2_pr/cap_cpara.sym} 0 130 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 100 0 0 {name=l23 sig_type=std_logic lab=q0}
C {lab_pin.sym} 0 160 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -300 0 0 {name=xshift1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 -320 0 0 {name=l25 sig_type=std_logic lab=ck}
C {lab_pin.sym} 310 -300 0 0 {name=l26 sig_type=std_logic lab=shift0}
C {lab_pin.sym} 310 -280 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 490 -320 0 1 {name=l28 sig_type=std_logic lab=shift1}
C {lab_pin.sym} 490 -300 0 1 {name=l29 sig_type=std_logic lab=shift1_n}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 -100 0 0 {name=xhold1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 -120 0 0 {name=l30 sig_type=std_logic lab=ck_hold}
C {lab_pin.sym} 310 -80 0 0 {name=l31 sig_type=std_logic lab=shift1}
C {lab_pin.sym} 490 -120 0 1 {name=l32 sig_type=std_logic lab=hold1}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 400 100 0 0 {name=xout1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 80 0 0 {name=l33 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 310 100 0 0 {name=l34 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 310 120 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 490 80 0 1 {name=l36 sig_type=std_logic lab=q1}
C {sg13g2_pr/cap_cpara.sym} 600 130 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 100 0 0 {name=l37 sig_type=std_logic lab=q1}
C {lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 -300 0 0 {name=xshift2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -320 0 0 {name=l39 sig_type=std_logic lab=ck}
C {lab_pin.sym} 910 -300 0 0 {name=l40 sig_type=std_logic lab=shift1}
C {lab_pin.sym} 910 -280 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1090 -320 0 1 {name=l42 sig_type=std_logic lab=shift2}
C {lab_pin.sym} 1090 -300 0 1 {name=l43 sig_type=std_logic lab=shift2_n}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1000 -100 0 0 {name=xhold2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -120 0 0 {name=l44 sig_type=std_logic lab=ck_hold}
C {lab_pin.sym} 910 -80 0 0 {name=l45 sig_type=std_logic lab=shift2}
C {lab_pin.sym} 1090 -120 0 1 {name=l46 sig_type=std_logic lab=hold2}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1000 100 0 0 {name=xout2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 80 0 0 {name=l47 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 910 100 0 0 {name=l48 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 910 120 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1090 80 0 1 {name=l50 sig_type=std_logic lab=q2}
C {sg13g2_pr/cap_cpara.sym} 1200 130 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 100 0 0 {name=l51 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1200 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 -300 0 0 {name=xshift3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 -320 0 0 {name=l53 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1510 -300 0 0 {name=l54 sig_type=std_logic lab=shift2}
C {lab_pin.sym} 1510 -280 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1690 -320 0 1 {name=l56 sig_type=std_logic lab=shift3}
C {lab_pin.sym} 1690 -300 0 1 {name=l57 sig_type=std_logic lab=shift3_n}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1600 -100 0 0 {name=xhold3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 -120 0 0 {name=l58 sig_type=std_logic lab=ck_hold}
C {lab_pin.sym} 1510 -80 0 0 {name=l59 sig_type=std_logic lab=shift3}
C {lab_pin.sym} 1690 -120 0 1 {name=l60 sig_type=std_logic lab=hold3}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1600 100 0 0 {name=xout3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 80 0 0 {name=l61 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1510 100 0 0 {name=l62 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 1510 120 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1690 80 0 1 {name=l64 sig_type=std_logic lab=q3}
C {sg13g2_pr/cap_cpara.sym} 1800 130 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 100 0 0 {name=l65 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1800 160 0 0 {name=l66 sig_type=std_logic lab=vss}
T {SHIFT} -300 -380 0 0 0.3 0.3 {}
T {HOLD} -300 -180 0 0 0.3 0.3 {}
T {OUTPUT} -300 20 0 0 0.3 0.3 {}
T {The hold latches are open while ck_hold is high, the high phase of every fourth ck cycle, and close 500 ps after the shift register moves.
The output latches are open while clk250 is low. Their inputs are steady for at least 400 ps either side of that window, so the word changes only
at the falling edge of clk250 and the logic samples it at the rising edge.} -300 220 0 0 0.25 0.25 {}
T {Smallest kit flop and latches with a schematic symbol (dfrbp_1, dlhq_1, dllrq_1). RESET_B is tied high because the pipeline flushes itself in 12 ck cycles.} -300 300 0 0 0.25 0.25 {}
T {C1 to C4: 30 um to the deserializer outputs at 0.15 fF/um} -300 330 0 0 0.25 0.25 {}
