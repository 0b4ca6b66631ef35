v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -880 0 0 {name=p1 lab=code[6]}
C {ipin.sym} -400 -840 0 0 {name=p2 lab=code[5]}
C {ipin.sym} -400 -800 0 0 {name=p3 lab=code[4]}
C {ipin.sym} -400 -760 0 0 {name=p4 lab=code[3]}
C {ipin.sym} -400 -720 0 0 {name=p5 lab=code[2]}
C {ipin.sym} -400 -680 0 0 {name=p6 lab=code[1]}
C {ipin.sym} -400 -640 0 0 {name=p7 lab=code[0]}
C {opin.sym} -400 -560 0 0 {name=p8 lab=thp}
C {opin.sym} -400 -520 0 0 {name=p9 lab=thn}
C {iopin.sym} -400 -480 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPP0 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l21 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 220 -270 0 1 {name=l22 sig_type=std_logic lab=legp0}
C {lab_pin.sym} 220 -300 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNP0 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l24 sig_type=std_logic lab=legp0}
C {lab_pin.sym} 180 -200 0 0 {name=l25 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 220 -170 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPN0 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l29 sig_type=std_logic lab=gaten0}
C {lab_pin.sym} 220 30 0 1 {name=l30 sig_type=std_logic lab=legn0}
C {lab_pin.sym} 220 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNN0 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l32 sig_type=std_logic lab=legn0}
C {lab_pin.sym} 180 100 0 0 {name=l33 sig_type=std_logic lab=gaten0}
C {lab_pin.sym} 220 130 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPP1 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l45 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 620 -270 0 1 {name=l46 sig_type=std_logic lab=legp1}
C {lab_pin.sym} 620 -300 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNP1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l48 sig_type=std_logic lab=legp1}
C {lab_pin.sym} 580 -200 0 0 {name=l49 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 620 -170 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPN1 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l53 sig_type=std_logic lab=gaten1}
C {lab_pin.sym} 620 30 0 1 {name=l54 sig_type=std_logic lab=legn1}
C {lab_pin.sym} 620 0 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNN1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l56 sig_type=std_logic lab=legn1}
C {lab_pin.sym} 580 100 0 0 {name=l57 sig_type=std_logic lab=gaten1}
C {lab_pin.sym} 620 130 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPP2 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l69 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1020 -270 0 1 {name=l70 sig_type=std_logic lab=legp2}
C {lab_pin.sym} 1020 -300 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MNP2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l72 sig_type=std_logic lab=legp2}
C {lab_pin.sym} 980 -200 0 0 {name=l73 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1020 -170 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPN2 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l77 sig_type=std_logic lab=gaten2}
C {lab_pin.sym} 1020 30 0 1 {name=l78 sig_type=std_logic lab=legn2}
C {lab_pin.sym} 1020 0 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNN2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l80 sig_type=std_logic lab=legn2}
C {lab_pin.sym} 980 100 0 0 {name=l81 sig_type=std_logic lab=gaten2}
C {lab_pin.sym} 1020 130 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPP3 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l93 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1420 -270 0 1 {name=l94 sig_type=std_logic lab=legp3}
C {lab_pin.sym} 1420 -300 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MNP3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l96 sig_type=std_logic lab=legp3}
C {lab_pin.sym} 1380 -200 0 0 {name=l97 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1420 -170 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPN3 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l101 sig_type=std_logic lab=gaten3}
C {lab_pin.sym} 1420 30 0 1 {name=l102 sig_type=std_logic lab=legn3}
C {lab_pin.sym} 1420 0 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNN3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l104 sig_type=std_logic lab=legn3}
C {lab_pin.sym} 1380 100 0 0 {name=l105 sig_type=std_logic lab=gaten3}
C {lab_pin.sym} 1420 130 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPP4 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l117 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 1820 -270 0 1 {name=l118 sig_type=std_logic lab=legp4}
C {lab_pin.sym} 1820 -300 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MNP4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l120 sig_type=std_logic lab=legp4}
C {lab_pin.sym} 1780 -200 0 0 {name=l121 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 1820 -170 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPN4 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l125 sig_type=std_logic lab=gaten4}
C {lab_pin.sym} 1820 30 0 1 {name=l126 sig_type=std_logic lab=legn4}
C {lab_pin.sym} 1820 0 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNN4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l128 sig_type=std_logic lab=legn4}
C {lab_pin.sym} 1780 100 0 0 {name=l129 sig_type=std_logic lab=gaten4}
C {lab_pin.sym} 1820 130 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MPP5 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -300 0 0 {name=l141 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 2220 -270 0 1 {name=l142 sig_type=std_logic lab=legp5}
C {lab_pin.sym} 2220 -300 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNP5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l144 sig_type=std_logic lab=legp5}
C {lab_pin.sym} 2180 -200 0 0 {name=l145 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 2220 -170 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -200 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPN5 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l149 sig_type=std_logic lab=gaten5}
C {lab_pin.sym} 2220 30 0 1 {name=l150 sig_type=std_logic lab=legn5}
C {lab_pin.sym} 2220 0 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MNN5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l152 sig_type=std_logic lab=legn5}
C {lab_pin.sym} 2180 100 0 0 {name=l153 sig_type=std_logic lab=gaten5}
C {lab_pin.sym} 2220 130 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 100 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MPP6 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -300 0 0 {name=l165 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 2620 -270 0 1 {name=l166 sig_type=std_logic lab=legp6}
C {lab_pin.sym} 2620 -300 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=MNP6 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l168 sig_type=std_logic lab=legp6}
C {lab_pin.sym} 2580 -200 0 0 {name=l169 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 2620 -170 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -200 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPN6 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l173 sig_type=std_logic lab=gaten6}
C {lab_pin.sym} 2620 30 0 1 {name=l174 sig_type=std_logic lab=legn6}
C {lab_pin.sym} 2620 0 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MNN6 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l176 sig_type=std_logic lab=legn6}
C {lab_pin.sym} 2580 100 0 0 {name=l177 sig_type=std_logic lab=gaten6}
C {lab_pin.sym} 2620 130 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 100 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MPPT l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -300 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -270 0 1 {name=l182 sig_type=std_logic lab=legp7}
C {lab_pin.sym} 2820 -300 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=MNPT l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l184 sig_type=std_logic lab=legp7}
C {lab_pin.sym} 2780 -200 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -170 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -200 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPNT l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l190 sig_type=std_logic lab=legn7}
C {lab_pin.sym} 2820 0 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MNNT l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l192 sig_type=std_logic lab=legn7}
C {lab_pin.sym} 2780 100 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 130 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 100 0 1 {name=l195 sig_type=std_logic lab=vss}
T {LEG SWITCHES} 0 -460 0 0 0.3 0.3 {}
T {Ron about 28 ohm at tt. Each 2R leg is two units drawn 0.2 um short to take it up, because 0.6 % of leg error costs 0.25 LSB at the MSB.} 0 -420 0 0 0.3 0.3 {}
T {Junction areas are left at 0, so the kit model computes them from w and ng.} 0 -390 0 0 0.3 0.3 {}
T {Termination legs: dummy switches held low match the bit legs} 2800 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R2p0A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l196 sig_type=std_logic lab=legp0}
C {lab_pin.sym} 0 430 0 0 {name=l197 sig_type=std_logic lab=halfp0}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R2p0B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l198 sig_type=std_logic lab=halfp0}
C {lab_pin.sym} 0 530 0 0 {name=l199 sig_type=std_logic lab=rp0}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R2p1A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l200 sig_type=std_logic lab=legp1}
C {lab_pin.sym} 400 430 0 0 {name=l201 sig_type=std_logic lab=halfp1}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R2p1B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l202 sig_type=std_logic lab=halfp1}
C {lab_pin.sym} 400 530 0 0 {name=l203 sig_type=std_logic lab=rp1}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R2p2A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l204 sig_type=std_logic lab=legp2}
C {lab_pin.sym} 800 430 0 0 {name=l205 sig_type=std_logic lab=halfp2}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=R2p2B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l206 sig_type=std_logic lab=halfp2}
C {lab_pin.sym} 800 530 0 0 {name=l207 sig_type=std_logic lab=rp2}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R2p3A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l208 sig_type=std_logic lab=legp3}
C {lab_pin.sym} 1200 430 0 0 {name=l209 sig_type=std_logic lab=halfp3}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R2p3B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l210 sig_type=std_logic lab=halfp3}
C {lab_pin.sym} 1200 530 0 0 {name=l211 sig_type=std_logic lab=rp3}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R2p4A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l212 sig_type=std_logic lab=legp4}
C {lab_pin.sym} 1600 430 0 0 {name=l213 sig_type=std_logic lab=halfp4}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=R2p4B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l214 sig_type=std_logic lab=halfp4}
C {lab_pin.sym} 1600 530 0 0 {name=l215 sig_type=std_logic lab=rp4}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=R2p5A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l216 sig_type=std_logic lab=legp5}
C {lab_pin.sym} 2000 430 0 0 {name=l217 sig_type=std_logic lab=halfp5}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=R2p5B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l218 sig_type=std_logic lab=halfp5}
C {lab_pin.sym} 2000 530 0 0 {name=l219 sig_type=std_logic lab=rp5}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=R2p6A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l220 sig_type=std_logic lab=legp6}
C {lab_pin.sym} 2400 430 0 0 {name=l221 sig_type=std_logic lab=halfp6}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=R2p6B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l222 sig_type=std_logic lab=halfp6}
C {lab_pin.sym} 2400 530 0 0 {name=l223 sig_type=std_logic lab=thp}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=R2p7A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 0 {name=l224 sig_type=std_logic lab=legp7}
C {lab_pin.sym} 2800 430 0 0 {name=l225 sig_type=std_logic lab=halfp7}
C {sg13g2_pr/rppd.sym} 2800 500 0 0 {name=R2p7B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 470 0 0 {name=l226 sig_type=std_logic lab=halfp7}
C {lab_pin.sym} 2800 530 0 0 {name=l227 sig_type=std_logic lab=rp0}
C {sg13g2_pr/rppd.sym} 200 650 0 0 {name=R1p0 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 620 0 0 {name=l228 sig_type=std_logic lab=rp0}
C {lab_pin.sym} 200 680 0 0 {name=l229 sig_type=std_logic lab=rp1}
C {sg13g2_pr/rppd.sym} 600 650 0 0 {name=R1p1 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 620 0 0 {name=l230 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 600 680 0 0 {name=l231 sig_type=std_logic lab=rp2}
C {sg13g2_pr/rppd.sym} 1000 650 0 0 {name=R1p2 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 620 0 0 {name=l232 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1000 680 0 0 {name=l233 sig_type=std_logic lab=rp3}
C {sg13g2_pr/rppd.sym} 1400 650 0 0 {name=R1p3 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 620 0 0 {name=l234 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1400 680 0 0 {name=l235 sig_type=std_logic lab=rp4}
C {sg13g2_pr/rppd.sym} 1800 650 0 0 {name=R1p4 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 620 0 0 {name=l236 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 1800 680 0 0 {name=l237 sig_type=std_logic lab=rp5}
C {sg13g2_pr/rppd.sym} 2200 650 0 0 {name=R1p5 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 620 0 0 {name=l238 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 2200 680 0 0 {name=l239 sig_type=std_logic lab=thp}
C {sg13g2_pr/rppd.sym} 3200 400 0 0 {name=RUp w=4u l=27.48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 430 0 0 {name=l241 sig_type=std_logic lab=thp}
C {sg13g2_pr/rppd.sym} 3400 400 0 0 {name=RDp w=4u l=110.97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 370 0 0 {name=l242 sig_type=std_logic lab=thp}
C {lab_pin.sym} 3400 430 0 0 {name=l243 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=CFp model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l244 sig_type=std_logic lab=thp}
C {lab_pin.sym} 3600 430 0 0 {name=l245 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 400 0 0 {name=CWp model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 3800 370 0 0 {name=l246 sig_type=std_logic lab=thp}
C {lab_pin.sym} 3800 430 0 0 {name=l247 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R2n0A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l248 sig_type=std_logic lab=legn0}
C {lab_pin.sym} 0 930 0 0 {name=l249 sig_type=std_logic lab=halfn0}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R2n0B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l250 sig_type=std_logic lab=halfn0}
C {lab_pin.sym} 0 1030 0 0 {name=l251 sig_type=std_logic lab=rn0}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R2n1A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l252 sig_type=std_logic lab=legn1}
C {lab_pin.sym} 400 930 0 0 {name=l253 sig_type=std_logic lab=halfn1}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=R2n1B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l254 sig_type=std_logic lab=halfn1}
C {lab_pin.sym} 400 1030 0 0 {name=l255 sig_type=std_logic lab=rn1}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R2n2A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l256 sig_type=std_logic lab=legn2}
C {lab_pin.sym} 800 930 0 0 {name=l257 sig_type=std_logic lab=halfn2}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=R2n2B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l258 sig_type=std_logic lab=halfn2}
C {lab_pin.sym} 800 1030 0 0 {name=l259 sig_type=std_logic lab=rn2}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R2n3A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l260 sig_type=std_logic lab=legn3}
C {lab_pin.sym} 1200 930 0 0 {name=l261 sig_type=std_logic lab=halfn3}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=R2n3B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l262 sig_type=std_logic lab=halfn3}
C {lab_pin.sym} 1200 1030 0 0 {name=l263 sig_type=std_logic lab=rn3}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R2n4A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l264 sig_type=std_logic lab=legn4}
C {lab_pin.sym} 1600 930 0 0 {name=l265 sig_type=std_logic lab=halfn4}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=R2n4B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l266 sig_type=std_logic lab=halfn4}
C {lab_pin.sym} 1600 1030 0 0 {name=l267 sig_type=std_logic lab=rn4}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R2n5A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l268 sig_type=std_logic lab=legn5}
C {lab_pin.sym} 2000 930 0 0 {name=l269 sig_type=std_logic lab=halfn5}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=R2n5B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l270 sig_type=std_logic lab=halfn5}
C {lab_pin.sym} 2000 1030 0 0 {name=l271 sig_type=std_logic lab=rn5}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=R2n6A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l272 sig_type=std_logic lab=legn6}
C {lab_pin.sym} 2400 930 0 0 {name=l273 sig_type=std_logic lab=halfn6}
C {sg13g2_pr/rppd.sym} 2400 1000 0 0 {name=R2n6B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l274 sig_type=std_logic lab=halfn6}
C {lab_pin.sym} 2400 1030 0 0 {name=l275 sig_type=std_logic lab=thn}
C {sg13g2_pr/rppd.sym} 2800 900 0 0 {name=R2n7A w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 870 0 0 {name=l276 sig_type=std_logic lab=legn7}
C {lab_pin.sym} 2800 930 0 0 {name=l277 sig_type=std_logic lab=halfn7}
C {sg13g2_pr/rppd.sym} 2800 1000 0 0 {name=R2n7B w=4u l=50.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 970 0 0 {name=l278 sig_type=std_logic lab=halfn7}
C {lab_pin.sym} 2800 1030 0 0 {name=l279 sig_type=std_logic lab=rn0}
C {sg13g2_pr/rppd.sym} 200 1150 0 0 {name=R1n0 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1120 0 0 {name=l280 sig_type=std_logic lab=rn0}
C {lab_pin.sym} 200 1180 0 0 {name=l281 sig_type=std_logic lab=rn1}
C {sg13g2_pr/rppd.sym} 600 1150 0 0 {name=R1n1 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1120 0 0 {name=l282 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 600 1180 0 0 {name=l283 sig_type=std_logic lab=rn2}
C {sg13g2_pr/rppd.sym} 1000 1150 0 0 {name=R1n2 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1120 0 0 {name=l284 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1000 1180 0 0 {name=l285 sig_type=std_logic lab=rn3}
C {sg13g2_pr/rppd.sym} 1400 1150 0 0 {name=R1n3 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1120 0 0 {name=l286 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1400 1180 0 0 {name=l287 sig_type=std_logic lab=rn4}
C {sg13g2_pr/rppd.sym} 1800 1150 0 0 {name=R1n4 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1120 0 0 {name=l288 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 1800 1180 0 0 {name=l289 sig_type=std_logic lab=rn5}
C {sg13g2_pr/rppd.sym} 2200 1150 0 0 {name=R1n5 w=4u l=50.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1120 0 0 {name=l290 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 2200 1180 0 0 {name=l291 sig_type=std_logic lab=thn}
C {sg13g2_pr/rppd.sym} 3200 900 0 0 {name=RUn w=4u l=27.48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 870 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 930 0 0 {name=l293 sig_type=std_logic lab=thn}
C {sg13g2_pr/rppd.sym} 3400 900 0 0 {name=RDn w=4u l=110.97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 870 0 0 {name=l294 sig_type=std_logic lab=thn}
C {lab_pin.sym} 3400 930 0 0 {name=l295 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 900 0 0 {name=CFn model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 870 0 0 {name=l296 sig_type=std_logic lab=thn}
C {lab_pin.sym} 3600 930 0 0 {name=l297 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 900 0 0 {name=CWn model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 3800 870 0 0 {name=l298 sig_type=std_logic lab=thn}
C {lab_pin.sym} 3800 930 0 0 {name=l299 sig_type=std_logic lab=vss}
T {R-2R LADDERS} 0 260 0 0 0.3 0.3 {}
T {4 um wide rppd, series unit 3.28 kohm. Each lower bit reaches the output about 0.1 ns later through the rppd's own capacitance, which grows with the square of the width at a fixed resistance, so the width is the least that holds the MSB DNL to 0.27 LSB at 3 sigma.} 0 300 0 0 0.3 0.3 {}
T {Pull-up and pull-down set the gain (0.305) and the common mode (0.708 vdd), output resistance 1.0 kohm} 3200 300 0 0 0.3 0.3 {}
T {Filter about 6.3 pF, 6.4 ns with the ladder. It holds the carry glitch from the lower bits' late arrival under 1 LSB, and settles a one-LSB step to 0.1 LSB in 15 ns.} 3600 340 0 0 0.3 0.3 {}
T {Wire to the threshold pair, 60 um} 3800 380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CC0 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l300 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 0 1430 0 0 {name=l301 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1400 0 0 {name=CC1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l302 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 400 1430 0 0 {name=l303 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=CC2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l304 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 800 1430 0 0 {name=l305 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CC3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l306 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 1200 1430 0 0 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1400 0 0 {name=CC4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 0 {name=l308 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1600 1430 0 0 {name=l309 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1400 0 0 {name=CC5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 0 {name=l310 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 2000 1430 0 0 {name=l311 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1400 0 0 {name=CC6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 0 {name=l312 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 2400 1430 0 0 {name=l313 sig_type=std_logic lab=vss}
T {Code wires from the register, 100 um each} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MPB0 l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l1002 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 20 -870 0 1 {name=l1003 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 20 -900 0 1 {name=l1004 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MNB0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1005 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} -20 -800 0 0 {name=l1006 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 20 -770 0 1 {name=l1007 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l1008 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MPC0 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1009 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l1010 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 20 -670 0 1 {name=l1011 sig_type=std_logic lab=gaten0}
C {lab_pin.sym} 20 -700 0 1 {name=l1012 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNC0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1013 sig_type=std_logic lab=gaten0}
C {lab_pin.sym} -20 -600 0 0 {name=l1014 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 20 -570 0 1 {name=l1015 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l1016 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1700 0 0 {name=CB0 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l1017 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 0 1730 0 0 {name=l1018 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1900 0 0 {name=CG0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l1019 sig_type=std_logic lab=gaten0}
C {lab_pin.sym} 0 1930 0 0 {name=l1020 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=MPB1 l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=l1021 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -900 0 0 {name=l1022 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 420 -870 0 1 {name=l1023 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 420 -900 0 1 {name=l1024 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=MNB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l1025 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 380 -800 0 0 {name=l1026 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 420 -770 0 1 {name=l1027 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -800 0 1 {name=l1028 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MPC1 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l1029 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -700 0 0 {name=l1030 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 420 -670 0 1 {name=l1031 sig_type=std_logic lab=gaten1}
C {lab_pin.sym} 420 -700 0 1 {name=l1032 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MNC1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l1033 sig_type=std_logic lab=gaten1}
C {lab_pin.sym} 380 -600 0 0 {name=l1034 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 420 -570 0 1 {name=l1035 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -600 0 1 {name=l1036 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1700 0 0 {name=CB1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 400 1670 0 0 {name=l1037 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 400 1730 0 0 {name=l1038 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1900 0 0 {name=CG1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 1870 0 0 {name=l1039 sig_type=std_logic lab=gaten1}
C {lab_pin.sym} 400 1930 0 0 {name=l1040 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -900 0 0 {name=MPB2 l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -930 0 1 {name=l1041 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -900 0 0 {name=l1042 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 820 -870 0 1 {name=l1043 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 820 -900 0 1 {name=l1044 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=MNB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l1045 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 780 -800 0 0 {name=l1046 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 820 -770 0 1 {name=l1047 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -800 0 1 {name=l1048 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MPC2 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l1049 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -700 0 0 {name=l1050 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 820 -670 0 1 {name=l1051 sig_type=std_logic lab=gaten2}
C {lab_pin.sym} 820 -700 0 1 {name=l1052 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MNC2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l1053 sig_type=std_logic lab=gaten2}
C {lab_pin.sym} 780 -600 0 0 {name=l1054 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 820 -570 0 1 {name=l1055 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -600 0 1 {name=l1056 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1700 0 0 {name=CB2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 800 1670 0 0 {name=l1057 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 800 1730 0 0 {name=l1058 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1900 0 0 {name=CG2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 1870 0 0 {name=l1059 sig_type=std_logic lab=gaten2}
C {lab_pin.sym} 800 1930 0 0 {name=l1060 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=MPB3 l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=l1061 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=l1062 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 1220 -870 0 1 {name=l1063 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1220 -900 0 1 {name=l1064 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=MNB3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l1065 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1180 -800 0 0 {name=l1066 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 1220 -770 0 1 {name=l1067 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -800 0 1 {name=l1068 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MPC3 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l1069 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -700 0 0 {name=l1070 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1220 -670 0 1 {name=l1071 sig_type=std_logic lab=gaten3}
C {lab_pin.sym} 1220 -700 0 1 {name=l1072 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MNC3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l1073 sig_type=std_logic lab=gaten3}
C {lab_pin.sym} 1180 -600 0 0 {name=l1074 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1220 -570 0 1 {name=l1075 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -600 0 1 {name=l1076 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1700 0 0 {name=CB3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l1077 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1200 1730 0 0 {name=l1078 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1900 0 0 {name=CG3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=l1079 sig_type=std_logic lab=gaten3}
C {lab_pin.sym} 1200 1930 0 0 {name=l1080 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -900 0 0 {name=MPB4 l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 1 {name=l1081 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -900 0 0 {name=l1082 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1620 -870 0 1 {name=l1083 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 1620 -900 0 1 {name=l1084 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=MNB4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l1085 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 1580 -800 0 0 {name=l1086 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1620 -770 0 1 {name=l1087 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -800 0 1 {name=l1088 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MPC4 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l1089 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -700 0 0 {name=l1090 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 1620 -670 0 1 {name=l1091 sig_type=std_logic lab=gaten4}
C {lab_pin.sym} 1620 -700 0 1 {name=l1092 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MNC4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l1093 sig_type=std_logic lab=gaten4}
C {lab_pin.sym} 1580 -600 0 0 {name=l1094 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 1620 -570 0 1 {name=l1095 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -600 0 1 {name=l1096 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1700 0 0 {name=CB4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1600 1670 0 0 {name=l1097 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 1600 1730 0 0 {name=l1098 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1900 0 0 {name=CG4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 0 {name=l1099 sig_type=std_logic lab=gaten4}
C {lab_pin.sym} 1600 1930 0 0 {name=l1100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -900 0 0 {name=MPB5 l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -930 0 1 {name=l1101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -900 0 0 {name=l1102 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 2020 -870 0 1 {name=l1103 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 2020 -900 0 1 {name=l1104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -800 0 0 {name=MNB5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l1105 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 1980 -800 0 0 {name=l1106 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 2020 -770 0 1 {name=l1107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -800 0 1 {name=l1108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -700 0 0 {name=MPC5 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 1 {name=l1109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -700 0 0 {name=l1110 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 2020 -670 0 1 {name=l1111 sig_type=std_logic lab=gaten5}
C {lab_pin.sym} 2020 -700 0 1 {name=l1112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=MNC5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l1113 sig_type=std_logic lab=gaten5}
C {lab_pin.sym} 1980 -600 0 0 {name=l1114 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 2020 -570 0 1 {name=l1115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -600 0 1 {name=l1116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1700 0 0 {name=CB5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2000 1670 0 0 {name=l1117 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 2000 1730 0 0 {name=l1118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1900 0 0 {name=CG5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2000 1870 0 0 {name=l1119 sig_type=std_logic lab=gaten5}
C {lab_pin.sym} 2000 1930 0 0 {name=l1120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -900 0 0 {name=MPB6 l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 1 {name=l1121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -900 0 0 {name=l1122 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 2420 -870 0 1 {name=l1123 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 2420 -900 0 1 {name=l1124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -800 0 0 {name=MNB6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 1 {name=l1125 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 2380 -800 0 0 {name=l1126 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 2420 -770 0 1 {name=l1127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -800 0 1 {name=l1128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MPC6 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 1 {name=l1129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -700 0 0 {name=l1130 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 2420 -670 0 1 {name=l1131 sig_type=std_logic lab=gaten6}
C {lab_pin.sym} 2420 -700 0 1 {name=l1132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MNC6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l1133 sig_type=std_logic lab=gaten6}
C {lab_pin.sym} 2380 -600 0 0 {name=l1134 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 2420 -570 0 1 {name=l1135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -600 0 1 {name=l1136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1700 0 0 {name=CB6 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2400 1670 0 0 {name=l1137 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 2400 1730 0 0 {name=l1138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1900 0 0 {name=CG6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 1870 0 0 {name=l1139 sig_type=std_logic lab=gaten6}
C {lab_pin.sym} 2400 1930 0 0 {name=l1140 sig_type=std_logic lab=vss}
T {CODE BUFFERS} 0 -1020 0 0 0.3 0.3 {}
T {7.5/3 um: drives the thp switches directly, at a fanout of 9. The p/n ratio puts a rising and a falling code bit on the thp and thn legs together, to within 3 ps at tt and slow and 21 ps at fast.} 2900 -900 0 0 0.3 0.3 {}
T {18/6 um: the complement for the thn switches, fanout of 4. A longer chain slowed the operating point under KLU several times over.} 2900 -700 0 0 0.3 0.3 {}
T {Wires: 50 um from each code buffer to both ladders, 25 um to the thn switches} 0 1600 0 0 0.3 0.3 {}
