v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=ck_even}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=ck_odd}
C {opin.sym} -600 -440 0 0 {name=p3 lab=clk250}
C {opin.sym} -600 -410 0 0 {name=p4 lab=ck_hold_even}
C {opin.sym} -600 -380 0 0 {name=p5 lab=ck_hold_odd}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -200 -300 0 0 {name=xfirst VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 -320 0 0 {name=l8 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} -290 -300 0 0 {name=l9 sig_type=std_logic lab=second_n}
C {lab_pin.sym} -290 -280 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -110 -320 0 1 {name=l11 sig_type=std_logic lab=first}
C {lab_pin.sym} -110 -300 0 1 {name=l12 sig_type=std_logic lab=first_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -300 0 0 {name=xsecond VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 -320 0 0 {name=l13 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} 110 -300 0 0 {name=l14 sig_type=std_logic lab=first}
C {lab_pin.sym} 110 -280 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 290 -320 0 1 {name=l16 sig_type=std_logic lab=second}
C {lab_pin.sym} 290 -300 0 1 {name=l17 sig_type=std_logic lab=second_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 -320 0 0 {name=xclk250 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -320 0 0 {name=l18 sig_type=std_logic lab=first}
C {lab_pin.sym} 640 -320 0 1 {name=l19 sig_type=std_logic lab=clk250}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -200 -50 0 0 {name=xdecode VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -260 -70 0 0 {name=l20 sig_type=std_logic lab=second}
C {lab_pin.sym} -260 -30 0 0 {name=l21 sig_type=std_logic lab=first}
C {lab_pin.sym} -140 -50 0 1 {name=l22 sig_type=std_logic lab=load_even}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 200 -50 0 0 {name=xgate_even VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 -60 0 0 {name=l23 sig_type=std_logic lab=ck_even}
C {lab_pin.sym} 110 -40 0 0 {name=l24 sig_type=std_logic lab=load_even}
C {lab_pin.sym} 290 -60 0 1 {name=l25 sig_type=std_logic lab=ck_hold_even}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} -200 150 0 0 {name=xretime VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 170 0 0 {name=l26 sig_type=std_logic lab=load_even}
C {lab_pin.sym} -290 130 0 0 {name=l27 sig_type=std_logic lab=ck_odd}
C {lab_pin.sym} -110 130 0 1 {name=l28 sig_type=std_logic lab=load_odd}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 200 150 0 0 {name=xgate_odd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 140 0 0 {name=l29 sig_type=std_logic lab=ck_odd}
C {lab_pin.sym} 110 160 0 0 {name=l30 sig_type=std_logic lab=load_odd}
C {lab_pin.sym} 290 140 0 1 {name=l31 sig_type=std_logic lab=ck_hold_odd}
C {sg13g2_pr/cap_cpara.sym} 800 -320 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 -350 0 0 {name=l32 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 800 -290 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -60 0 0 {name=C2 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 400 -90 0 0 {name=l34 sig_type=std_logic lab=ck_hold_even}
C {lab_pin.sym} 400 -30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 140 0 0 {name=C3 model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 400 110 0 0 {name=l36 sig_type=std_logic lab=ck_hold_odd}
C {lab_pin.sym} 400 170 0 0 {name=l37 sig_type=std_logic lab=vss}
T {JOHNSON COUNTER} -300 -420 0 0 0.3 0.3 {}
T {first, second step through 00, 10, 11, 01 on ck_even. Every state is in the loop, so the counter starts from any power-up state without a reset.
clk250 (first) falls one ck_even cycle after ck_hold_even closes.} -300 -390 0 0 0.25 0.25 {}
T {HOLD CLOCKS} -300 -140 0 0 0.3 0.3 {}
T {RETIME TO CK_ODD} -300 60 0 0 0.3 0.3 {}
T {The latch is open while ck_odd is high, which starts 500 ps after load_even moves and ends as it moves again, so load_odd
changes only just after a ck_odd rising edge and both sides of the even to odd crossing keep about 500 ps.} -300 250 0 0 0.25 0.25 {}
T {Smallest kit cells except xclk250, a buf_2 because clk250 drives 20 output latch gates and the logic clock input, about 80 fF.} -300 280 0 0 0.25 0.25 {}
T {C1: 100 um to the logic and along the output latches. C2, C3: 80 um and 60 um along the hold latches. All at 0.15 fF/um.} -300 310 0 0 0.25 0.25 {}
