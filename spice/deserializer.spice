.subckt deserializer q_even0 q_even1 q_even2 q_even3 q_odd0 q_odd1 q_odd2 ck_even ck_odd
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ err3 err2 err1 err0 clk250 vdd vss

* THERMOMETER TO GRAY
xencode_even q_even0 q_even1 q_even2 even_msb even_lsb vdd vss thermometer_encoder
xencode_odd q_odd0 q_odd1 q_odd2 odd_msb odd_lsb vdd vss thermometer_encoder

* CLK250 AND SLOT WINDOWS
xdivider ck_even ck_odd clk250 window_even0 window_even1 window_even2 window_even3
+ window_odd0 window_odd1 window_odd2 window_odd3 window_word vdd vss divider

* EVEN PHASE
* The error bit has no encoder in front, so its capture hold margin is the slicer latch delay alone, less
* the window gate delay.
xdemux_even_msb even_msb window_even0 window_even1 window_even2 window_even3 window_word
+ word15 word11 word7 word3 vdd vss demux
xdemux_even_lsb even_lsb window_even0 window_even1 window_even2 window_even3 window_word
+ word14 word10 word6 word2 vdd vss demux
xdemux_error q_even3 window_even0 window_even1 window_even2 window_even3 window_word
+ err3 err2 err1 err0 vdd vss demux

* ODD PHASE
xdemux_odd_msb odd_msb window_odd0 window_odd1 window_odd2 window_odd3 window_word
+ word13 word9 word5 word1 vdd vss demux
xdemux_odd_lsb odd_lsb window_odd0 window_odd1 window_odd2 window_odd3 window_word
+ word12 word8 word4 word0 vdd vss demux
.ends
