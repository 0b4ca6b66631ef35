deserializer: latch-like data on both phases, clocks through the clock buffers and the real slicer load

.include $ROOT/spice/deserializer.spice

* Latch outputs move data_delay after the ckp or ckn pin edge, about 200 ps after the buffered clock.
.param period=1n
.param edge=50p
.param data_delay=275p
.param bias_cm=0.85

* SUPPLIES
vclock vdd_clock 0 {vdd}
vdigital vdd_digital 0 {vdd}
vslicer vdd_slicer 0 {vdd}
vbias bias 0 {bias_cm}
vbias_p bias_p 0 {bias_cm+0.02}
vtrim_high trim_high 0 {vdd}

* CLOCKS
* ckp rises through 50 % at 1 ns and every period after; ckn is its complement.
vckp ckp_source 0 pulse(0 {vdd} {period-20p} 40p 40p {period/2-40p} {period})
vckn ckn_source 0 pulse({vdd} 0 {period-20p} 40p 40p {period/2-40p} {period})
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuffer_even ckp ck_even vdd_clock 0 clock_buffer
xbuffer_odd ckn ck_odd vdd_clock 0 clock_buffer

* SLICER LOAD
* Four strongarms on each clock, as in both banks, with a 20 mV input so that they resolve quickly.
xslicer_even0 bias_p bias bias bias ck_even out_e0p out_e0n trim_high 0 0 0 0 0 vdd_slicer 0 strongarm
xslicer_even1 bias_p bias bias bias ck_even out_e1p out_e1n trim_high 0 0 0 0 0 vdd_slicer 0 strongarm
xslicer_even2 bias_p bias bias bias ck_even out_e2p out_e2n trim_high 0 0 0 0 0 vdd_slicer 0 strongarm
xslicer_even3 bias_p bias bias bias ck_even out_e3p out_e3n trim_high 0 0 0 0 0 vdd_slicer 0 strongarm
xslicer_odd0 bias_p bias bias bias ck_odd out_o0p out_o0n trim_high 0 0 0 0 0 vdd_slicer 0 strongarm
xslicer_odd1 bias_p bias bias bias ck_odd out_o1p out_o1n trim_high 0 0 0 0 0 vdd_slicer 0 strongarm
xslicer_odd2 bias_p bias bias bias ck_odd out_o2p out_o2n trim_high 0 0 0 0 0 vdd_slicer 0 strongarm
xslicer_odd3 bias_p bias bias bias ck_odd out_o3p out_o3n trim_high 0 0 0 0 0 vdd_slicer 0 strongarm

* LATCH OUTPUTS
* Each bit is a square wave whose period is a whole number of symbols. The periods of a phase are
* coprime (2, 3, 5), so every thermometer and non-thermometer code appears within 30 symbols.
* The 2-symbol period is on t0 of both phases, because it would hold each slot of a 4-symbol word
* constant, and t1 alone makes the msb.
vdata_e0 source_e0 0 pulse(0 {vdd} {period+data_delay-edge/2} {edge} {edge} {1*period-edge} {2*period})
vdata_e1 source_e1 0 pulse(0 {vdd} {2*period+data_delay-edge/2} {edge} {edge} {1*period-edge} {3*period})
vdata_e2 source_e2 0 pulse(0 {vdd} {period+data_delay-edge/2} {edge} {edge} {2*period-edge} {5*period})
vdata_e3 source_e3 0 pulse(0 {vdd} {3*period+data_delay-edge/2} {edge} {edge} {3*period-edge} {7*period})
vdata_o0 source_o0 0 pulse(0 {vdd} {2.5*period+data_delay-edge/2} {edge} {edge} {1*period-edge} {2*period})
vdata_o1 source_o1 0 pulse(0 {vdd} {1.5*period+data_delay-edge/2} {edge} {edge} {3*period-edge} {5*period})
vdata_o2 source_o2 0 pulse(0 {vdd} {1.5*period+data_delay-edge/2} {edge} {edge} {2*period-edge} {3*period})

* Latch output resistance and the latch's own 7.5 fF of output wire
rdata_e0 source_e0 q_even0 2k
rdata_e1 source_e1 q_even1 2k
rdata_e2 source_e2 q_even2 2k
rdata_e3 source_e3 q_even3 2k
rdata_o0 source_o0 q_odd0 2k
rdata_o1 source_o1 q_odd1 2k
rdata_o2 source_o2 q_odd2 2k
xwire_e0 q_even0 0 cparasitic C=7.5f
xwire_e1 q_even1 0 cparasitic C=7.5f
xwire_e2 q_even2 0 cparasitic C=7.5f
xwire_e3 q_even3 0 cparasitic C=7.5f
xwire_o0 q_odd0 0 cparasitic C=7.5f
xwire_o1 q_odd1 0 cparasitic C=7.5f
xwire_o2 q_odd2 0 cparasitic C=7.5f

* DEVICE UNDER TEST
xdeserializer q_even0 q_even1 q_even2 q_even3 q_odd0 q_odd1 q_odd2 ck_even ck_odd
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ err3 err2 err1 err0 clk250 vdd_digital 0 deserializer

* LOGIC INPUT LOAD
* 20 um of wire and one flop input on every word bit, a clock tree input on clk250
.subckt logic_input in vss
xwire in vss cparasitic C=5f
xpin in vss cparasitic C=2f
.ends
xload15 word15 0 logic_input
xload14 word14 0 logic_input
xload13 word13 0 logic_input
xload12 word12 0 logic_input
xload11 word11 0 logic_input
xload10 word10 0 logic_input
xload9 word9 0 logic_input
xload8 word8 0 logic_input
xload7 word7 0 logic_input
xload6 word6 0 logic_input
xload5 word5 0 logic_input
xload4 word4 0 logic_input
xload3 word3 0 logic_input
xload2 word2 0 logic_input
xload1 word1 0 logic_input
xload0 word0 0 logic_input
xloade3 err3 0 logic_input
xloade2 err2 0 logic_input
xloade1 err1 0 logic_input
xloade0 err0 0 logic_input
xloadclk clk250 0 cparasitic C=20f

.save v(ck_even) v(ck_odd) v(clk250) v(ckp) v(ckn)
+ v(q_even0) v(q_even1) v(q_even2) v(q_even3) v(q_odd0) v(q_odd1) v(q_odd2)
+ v(word15) v(word14) v(word13) v(word12) v(word11) v(word10) v(word9) v(word8)
+ v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
+ v(err3) v(err2) v(err1) v(err0) i(vclock) i(vdigital)

.csparam supply={vdd}

.control
set num_threads=1
tran 20p 48.5n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* CLOCK BUFFERS
meas tran clock_delay_even trig v(ckp) val=$&half td=19.9n rise=1 targ v(ck_even) val=$&half td=19.9n rise=1
meas tran clock_delay_odd trig v(ckn) val=$&half td=19.9n rise=1 targ v(ck_odd) val=$&half td=19.9n rise=1
meas tran rise_even trig v(ck_even) val=$&low td=19.9n rise=1 targ v(ck_even) val=$&high td=19.9n rise=1
meas tran fall_even trig v(ck_even) val=$&high td=19.9n fall=1 targ v(ck_even) val=$&low td=19.9n fall=1
meas tran rise_odd trig v(ck_odd) val=$&low td=19.9n rise=1 targ v(ck_odd) val=$&high td=19.9n rise=1
meas tran fall_odd trig v(ck_odd) val=$&high td=19.9n fall=1 targ v(ck_odd) val=$&low td=19.9n fall=1
meas tran data_delay_even trig v(ck_even) val=$&half td=19.9n rise=1 targ v(q_even0) val=$&half td=19.9n cross=1
let clock_delay_even_ps = clock_delay_even * 1e12
let clock_delay_odd_ps = clock_delay_odd * 1e12
let clock_edge_max_ps = max(max(rise_even, fall_even), max(rise_odd, fall_odd)) * 1e12
let data_delay_ps = data_delay_even * 1e12
print clock_delay_even_ps clock_delay_odd_ps clock_edge_max_ps data_delay_ps

* POWER OVER 32 NS OF STEADY DATA
meas tran current_digital avg i(vdigital) from=16n to=48n
meas tran current_clock avg i(vclock) from=16n to=48n
let deserializer_power_mw = -current_digital * supply * 1e3
let clock_buffer_power_mw = -current_clock * supply * 1e3
print deserializer_power_mw clock_buffer_power_mw

set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata deserializer_waves.txt v(ck_even) v(ck_odd) v(clk250) v(q_even0) v(q_even1) v(q_even2) v(q_even3) v(q_odd0) v(q_odd1) v(q_odd2) v(word15) v(word14) v(word13) v(word12) v(word11) v(word10) v(word9) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0) v(err3) v(err2) v(err1) v(err0)
.endc

.end
