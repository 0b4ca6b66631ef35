v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=d}
C {ipin.sym} -900 -770 0 0 {name=p2 lab=gate0}
C {ipin.sym} -900 -740 0 0 {name=p3 lab=gate1}
C {ipin.sym} -900 -710 0 0 {name=p4 lab=gate2}
C {ipin.sym} -900 -680 0 0 {name=p5 lab=gate3}
C {ipin.sym} -900 -650 0 0 {name=p6 lab=gate_word}
C {opin.sym} -900 -620 0 0 {name=p7 lab=q3}
C {opin.sym} -900 -590 0 0 {name=p8 lab=q2}
C {opin.sym} -900 -560 0 0 {name=p9 lab=q1}
C {opin.sym} -900 -530 0 0 {name=p10 lab=q0}
C {iopin.sym} -900 -500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -900 -470 0 0 {name=p12 lab=vss}
T {CAPTURE} -300 -420 0 0 0.3 0.3 {}
T {Each symbol is taken once, by the latch of its slot, while its gate is high. That is the half period in which the slicer latch output is steady, once every four cycles.} -300 -380 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} -200 -250 0 0 {name=xcapture0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 -230 0 0 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} -290 -270 0 0 {name=l14 sig_type=std_logic lab=gate0}
C {lab_pin.sym} -110 -270 0 1 {name=l15 sig_type=std_logic lab=slot0}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 200 -250 0 0 {name=xcapture1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 -230 0 0 {name=l16 sig_type=std_logic lab=d}
C {lab_pin.sym} 110 -270 0 0 {name=l17 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 290 -270 0 1 {name=l18 sig_type=std_logic lab=slot1}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 600 -250 0 0 {name=xcapture2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -230 0 0 {name=l19 sig_type=std_logic lab=d}
C {lab_pin.sym} 510 -270 0 0 {name=l20 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 690 -270 0 1 {name=l21 sig_type=std_logic lab=slot2}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1000 -250 0 0 {name=xcapture3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -230 0 0 {name=l22 sig_type=std_logic lab=d}
C {lab_pin.sym} 910 -270 0 0 {name=l23 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1090 -270 0 1 {name=l24 sig_type=std_logic lab=slot3}
T {OUTPUT} -300 -120 0 0 0.3 0.3 {}
T {Open while gate_word is high, the half period in which the newest odd symbol is captured and every other capture latch holds. The word then changes once, 150 to 300 ps after clk250 falls.} -300 -80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} -200 50 0 0 {name=xoutput0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 70 0 0 {name=l25 sig_type=std_logic lab=slot0}
C {lab_pin.sym} -290 30 0 0 {name=l26 sig_type=std_logic lab=gate_word}
C {lab_pin.sym} -110 30 0 1 {name=l27 sig_type=std_logic lab=q3}
C {sg13g2_pr/cap_cpara.sym} -40 60 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 30 0 0 {name=l28 sig_type=std_logic lab=q3}
C {lab_pin.sym} -40 90 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 200 50 0 0 {name=xoutput1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 70 0 0 {name=l30 sig_type=std_logic lab=slot1}
C {lab_pin.sym} 110 30 0 0 {name=l31 sig_type=std_logic lab=gate_word}
C {lab_pin.sym} 290 30 0 1 {name=l32 sig_type=std_logic lab=q2}
C {sg13g2_pr/cap_cpara.sym} 360 60 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l33 sig_type=std_logic lab=q2}
C {lab_pin.sym} 360 90 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 600 50 0 0 {name=xoutput2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 70 0 0 {name=l35 sig_type=std_logic lab=slot2}
C {lab_pin.sym} 510 30 0 0 {name=l36 sig_type=std_logic lab=gate_word}
C {lab_pin.sym} 690 30 0 1 {name=l37 sig_type=std_logic lab=q1}
C {sg13g2_pr/cap_cpara.sym} 760 60 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 30 0 0 {name=l38 sig_type=std_logic lab=q1}
C {lab_pin.sym} 760 90 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1000 50 0 0 {name=xoutput3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 70 0 0 {name=l40 sig_type=std_logic lab=slot3}
C {lab_pin.sym} 910 30 0 0 {name=l41 sig_type=std_logic lab=gate_word}
C {lab_pin.sym} 1090 30 0 1 {name=l42 sig_type=std_logic lab=q0}
C {sg13g2_pr/cap_cpara.sym} 1160 60 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 30 0 0 {name=l43 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1160 90 0 0 {name=l44 sig_type=std_logic lab=vss}
T {dlhq_1 throughout, the smallest kit latch with a schematic symbol (18 transistors), transparent while GATE is high, as every window is a high pulse.} -300 200 0 0 0.25 0.25 {}
T {No reset, because every latch is rewritten within one 4 ns frame after the clocks start.} -300 230 0 0 0.25 0.25 {}
T {The newest odd symbol is captured in the word window, but by its own lightly loaded window, so that the capture closes before the next odd symbol arrives.} -300 260 0 0 0.25 0.25 {}
T {C1 to C4: 30 um to the deserializer outputs at 0.15 fF/um} -300 290 0 0 0.25 0.25 {}
