.subckt deserializer q_even0 q_even1 q_even2 q_even3 q_odd0 q_odd1 q_odd2 ck_even ck_odd
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ err3 err2 err1 err0 clk250 vdd vss

* THERMOMETER TO GRAY
xencode_even q_even0 q_even1 q_even2 even_msb even_lsb vdd vss thermometer_encoder
xencode_odd q_odd0 q_odd1 q_odd2 odd_msb odd_lsb vdd vss thermometer_encoder

* CLK250 AND HOLD CLOCKS
xdivider ck_even ck_odd clk250 ck_hold_even ck_hold_odd vdd vss divider

* EVEN PHASE
* The error bit has no encoder in front, so its capture hold margin is the latch delay alone.
xdemux_even_msb even_msb ck_even ck_hold_even clk250 word15 word11 word7 word3 vdd vss demux
xdemux_even_lsb even_lsb ck_even ck_hold_even clk250 word14 word10 word6 word2 vdd vss demux
xdemux_error q_even3 ck_even ck_hold_even clk250 err3 err2 err1 err0 vdd vss demux

* ODD PHASE
xdemux_odd_msb odd_msb ck_odd ck_hold_odd clk250 word13 word9 word5 word1 vdd vss demux
xdemux_odd_lsb odd_lsb ck_odd ck_hold_odd clk250 word12 word8 word4 word0 vdd vss demux
.ends
