v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=in}
C {opin.sym} -600 -470 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -440 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -410 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MP1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 -170 0 1 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} -180 -230 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -50 0 0 {name=MN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -50 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 -80 0 1 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} -180 -20 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -50 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 -170 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=MN2 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -50 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 -80 0 1 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 -20 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -50 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -100 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 -70 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Junction areas are left at 0, so the kit model computes as, ad, ps and pd from w and ng.} -600 -380 0 0 0.3 0.3 {}
T {MN1/MP1: fanout of 3.5 into the last stage, the 50 ohm source sees about 30 fF (1.5 ps)} -250 -300 0 0 0.25 0.25 {}
T {MN2/MP2: drives 4 strongarm clk pins, up to 15 deserializer clock pins and the wire.
10-90 % edges of 41 ps at tt and 55 ps at slow in the deserializer testbench} 50 -300 0 0 0.25 0.25 {}
T {C1: 100 um of clock wire to the bank and deserializer at 0.15 fF/um} 330 -20 0 0 0.25 0.25 {}
