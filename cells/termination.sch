v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=padp}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=padn}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
T {DIFFERENTIAL TERMINATION} -400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1
w=10u
l=1.66u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l4 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l5 sig_type=std_logic lab=tap}
T {50.1 ohm at tt with both heads (simulated), 10u wide for the 4 mA differential DC current} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2
w=10u
l=1.66u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=tap}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C3
model=cap_cmim
w=25u
l=25u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l8 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l9 sig_type=std_logic lab=vss}
T {1.9 pF holds the tap at AC ground for common-mode noise above 100 MHz, and filters the divider below 20 MHz} 460 -210 0 0 0.2 0.2 {}
T {COMMON-MODE DIVIDER} 800 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R3
w=1u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l19 sig_type=std_logic lab=tap}
T {5.3 kohm over 18.8 kohm puts the tap at 0.78 vdd, inside the CTLE's window at every corner, for 50 uA at 1.2 V} 860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R4
w=1u
l=72u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l20 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 800 30 0 0 {name=l21 sig_type=std_logic lab=vss}
T {1 um wide, where mismatch is of no concern for a common mode} 860 -10 0 0 0.2 0.2 {}
T {PAD AND ESD} -400 120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C1
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l10 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 0 280 0 0 {name=l11 sig_type=std_logic lab=vss}
T {200 fF pad and ESD} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=C2
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 0 {name=l12 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 400 280 0 0 {name=l13 sig_type=std_logic lab=vss}
T {WIRE LOAD} -400 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C4
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l14 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 0 530 0 0 {name=l15 sig_type=std_logic lab=vss}
T {20 um pad to CTLE} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=C5
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l16 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 400 530 0 0 {name=l17 sig_type=std_logic lab=vss}
