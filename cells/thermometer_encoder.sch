v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=t0}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=t1}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=t2}
C {opin.sym} -600 -410 0 0 {name=p4 lab=msb}
C {opin.sym} -600 -380 0 0 {name=p5 lab=lsb}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -100 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -140 -200 0 0 {name=l8 sig_type=std_logic lab=t1}
C {lab_pin.sym} -60 -200 0 1 {name=l9 sig_type=std_logic lab=msb}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} -100 -50 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -160 -70 0 0 {name=l10 sig_type=std_logic lab=t0}
C {lab_pin.sym} -160 -30 0 0 {name=l11 sig_type=std_logic lab=t2}
C {lab_pin.sym} -40 -50 0 1 {name=l12 sig_type=std_logic lab=lsb}
C {sg13g2_pr/cap_cpara.sym} 150 -200 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 150 -230 0 0 {name=l13 sig_type=std_logic lab=msb}
C {lab_pin.sym} 150 -170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 -50 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 250 -80 0 0 {name=l15 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 250 -20 0 0 {name=l16 sig_type=std_logic lab=vss}
T {msb is buffered so that both Gray bits leave through one gate delay and the latch sees one gate input} -300 -300 0 0 0.25 0.25 {}
T {C1, C2: 20 um to the demux at 0.15 fF/um} 100 -300 0 0 0.25 0.25 {}
