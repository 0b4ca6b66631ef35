# Clocking and deserializer

Each phase clock (ckp, ckn) enters its own clock buffer, which drives the four strongarm clk pins of its bank and the deserializer's phase clock pin on one net (ck_even, ck_odd). The deserializer turns each phase's three data latch outputs into a Gray pair, takes every symbol once into a latch of its slot in the word, and presents word[15:0] and err[3:0] to the logic on clk250, a quarter of ck_even. Every leaf is an xschem schematic. The clock buffer is drawn in sg13_lv MOS and the other three leaves in kit standard cells, 886 transistors in all.

## Clock buffer

The buffer is two inverters, 8 µm / 16 µm into 28 µm / 60 µm (n / p). The 50 Ω clock source sees about 30 fF. The last stage drives about 140 fF (four strongarm clk pins, the deserializer's clock pins on that phase and 100 µm of wire), so its edges stay under 60 ps at the slow corner. Both phases use the same cell. The deserializer puts 7 cell inputs on ck_even and 6 on ck_odd, which keeps the two buffer delays within 0.1 ps of each other. In the lane, each buffer reaches its bank and the deserializer through an estimated 10 Ω of route resistance (Rparasitic, 100 µm of 1 µm Metal3), which adds about 1.5 ps to the edge.

## Data path of one phase

- **Encoder.** msb = t1 and lsb = t0 XOR t2 (sg13g2_buf_1 and sg13g2_xor2_1), so 000, 001, 011 and 111 read 00, 01, 11 and 10, and the non-thermometer code 101 reads 00. The error bit of the even phase has no encoder.
- **Capture.** Four dlhq_1, one for each slot of the word. Each is open during one half period in four, its window. The window of an even symbol is the low half of ck_even that follows the edge that decided it, and an odd symbol's is the low half of ck_odd. The latch output changes 150 to 300 ps after its clock edge and holds until 150 ps after the next, so the capture latch opens after the symbol has settled and closes on the next edge of the same clock, just before the following symbol arrives. It then holds for 3.5 ns.
- **Output.** Four dlhq_1, open during the word window, the high half of ck_even in which the newest odd symbol is captured. The other seven capture latches of the word hold through that half period, so the word changes once, and it holds for the next 3.5 ns.

Each demux instance is one bit of one phase. The even phase has three (msb, lsb and the error bit), the odd phase two.

## Divider and windows

The divider is a two-stage Johnson counter built as four dlhq_1 on alternate phases. first and second are open while ck_even is high, and step through 11, 01, 00 and 10. first_next and second_next are open while ck_odd is high and hold the next state, half a period ahead. All four states are in the loop, so the counter needs no reset and starts from any state.

Each capture window is a nor3_1 of a phase clock and two counter bits (or their inverses), so it is high while that clock is low in one cycle of four. The even windows take first and second, which change just after ck_even rises, while every even window is held low. The odd windows take first_next and second_next on ck_odd in the same way. This is the arrangement of a kit clock gate (lgcp_1), whose enable latch is here a stage of the counter, so no window can glitch. A nor3 output falls through a single NMOS as its clock rises, so a capture latch closes 32 to 37 ps (fast) or 54 to 57 ps (slow) after the edge that launches the next symbol. Its slow rise only delays the opening, by which time the symbol has settled.

The word window is an and3_2 of ck_even with first_next and second_next, because it drives twenty latch gates and must open on the same edge as clk250 falls. clk250 is second through an inv_2. It falls at the ck_even edge that opens the word window, so the word follows it by the and3_2 delay and the output latch delay, less the inverter's. The newest odd symbol passes its capture latch in the same half period and reaches the word up to 22 ps after the other bits.

### Why this arrangement

The previous deserializer shifted each phase through four dfrbp_1, copied the register into four hold latches every fourth cycle and passed it through four output latches on clk250 (1,604 transistors). Every symbol went through three storage elements, and the shift flops toggled on every clock edge. Taking each symbol once into a latch of its slot removes the shift register.

| Option | Transistors | Reason not taken |
|---|---|---|
| Shift register, hold and output latches (previous) | 1,604 | three ranks, half of the whole lane's transistors |
| Capture latches, output latches open while clk250 is low | about 880 | fails, because some capture latch opens in every half period, so a 2 ns output window passes four changes |
| Capture latches, output dfrbp_1 on the falling edge of clk250 | 1,206 | 16 transistors more per bit for an edge that the word window gives |
| Capture and output latches, nine lgcp_1 with two-bit decoders | about 1,040 | the enable latch of each lgcp_1 repeats a stage of the counter |
| Capture and output latches, windows decoded from the counter's own latches | 886 | chosen |

A capture latch on the newest odd symbol looks redundant, because its window coincides with the word window. We kept it, because the word window's and3_2 drives twenty latch gates and falls 181 ps after ck_even at the slow corner, too close to the next odd symbol's arrival. The capture latch closes on its own window, a nor3_2 that also opens early enough for the output latch's setup.

## Word and latency

Let E be the last ck_even rising edge before a clk250 falling edge. The word launched at that falling edge holds:

| Bits | Symbol |
|---|---|
| word[15:14], err[3] | even, decided at E − 4 periods |
| word[13:12] | odd, decided at E − 3.5 periods |
| word[11:10], err[2] | even, E − 3 periods |
| word[9:8] | odd, E − 2.5 periods |
| word[7:6], err[1] | even, E − 2 periods |
| word[5:4] | odd, E − 1.5 periods |
| word[3:2], err[0] | even, E − 1 period |
| word[1:0] | odd, E − 0.5 periods |

clk250 falls 190 ps (fast) to 385 ps (slow) after E, and the word follows 147 to 304 ps later. The oldest symbol therefore reaches the word 4.3 to 4.7 ns after the ck_even edge that decided it, and the newest 0.8 to 1.2 ns after its ck_odd edge. This is one period less than with the previous shift register. The lane's symbol compare searches the lag and its tail allows 5.9 ns, so the lane needs no change. Which even symbol opens a word depends on the counter's state at power-up, which the logic does not need to know.

## Ports

| Cell | Ports in order |
|---|---|
| clock_buffer | in out vdd vss |
| thermometer_encoder | t0 t1 t2 msb lsb vdd vss |
| demux | d gate0 gate1 gate2 gate3 gate_word q3 q2 q1 q0 vdd vss (q3 oldest) |
| divider | ck_even ck_odd clk250 even0 even1 even2 even3 odd0 odd1 odd2 odd3 word vdd vss |
| deserializer (spice/deserializer.spice) | q_even0 .. q_even3 q_odd0 .. q_odd2 ck_even ck_odd word15 .. word0 err3 .. err0 clk250 vdd vss |

The divider's outputs even0 to odd3 are the capture windows of the slots (window_even0 .. window_odd3 in the deserializer) and word is the word window.

## Testbench

benches/deserializer.sp drives both phase clocks through 50 Ω with 40 ps edges into two clock buffers. Each buffer drives four real strongarms (trim code 32, 20 mV input) and the deserializer. The seven latch outputs are square waves through 2 kΩ with 50 ps edges and the latch's own 7.5 fF of wire, changing about 200 ps after their phase clock. The bit periods of a phase are 2, 3 and 5 symbols (7 for the error bit), which are coprime, so every thermometer and non-thermometer code appears on both phases within 30 symbols. The 2-symbol period is on t0 of both phases, because it would hold every slot of a word constant, and t1 alone makes the msb. Every word bit carries 7 fF of logic input and clk250 20 fF.

The transient runs 48.5 ns. The first counted word is launched between 6 and 10 ns, whatever state the counter starts in, and the tenth 36 ns later, so at least 10 words are compared with the rising edge of clk250 before 48.1 ns. Power is averaged from 16 to 48 ns.

model/deserializer_words.py reads the waveforms that the deck writes. It reads each applied symbol at 70 % of the clock period after its edge (an input between 20 % and 80 % of vdd there fails the run), builds the expected word of each clk250 falling edge from the latency above, and compares it with the word at the next rising edge. Words launched in the first 6 ns are power-up flush and are not counted. The word delay is taken from each word or err crossing of vdd/2 to the nearest clk250 falling edge, so a bit that moves early shows as a negative delay.

| Figure | Meaning |
|---|---|
| word_errors | wrong word and err bits at the clk250 rising edges |
| words_checked | words compared |
| word_delay_min_ps, word_delay_max_ps | clk250 falling edge to a word or err bit crossing vdd/2 |
| codes_even, codes_odd | distinct slicer codes applied in the compared words |
| clock_delay_even_ps, clock_delay_odd_ps | ckp or ckn pin to the buffer output, at vdd/2 |
| clock_edge_max_ps | slowest 10-90 % edge of either buffer output |
| data_delay_ps | ck_even to the q_even0 change in the bench |
| deserializer_power_mw, clock_buffer_power_mw | average over 32 ns of data, both buffers together |

## Results

Schematic figures, with the kit's standard cell netlists and estimated wire loads, from `signoff sim signoff/fuspam.toml deserializer --corner CORNER`.

| Figure | tt | slow | fast |
|---|---|---|---|
| word_errors | 0 | 0 | 0 |
| words_checked | 11 | 11 | 11 |
| word_delay_min_ps | 199 | 282 | 147 |
| word_delay_max_ps | 214 | 304 | 154 |
| codes_even, codes_odd | 8, 8 | 8, 8 | 8, 8 |
| clock_delay_even_ps, clock_delay_odd_ps | 64, 64 | 86, 86 | 50, 50 |
| clock_edge_max_ps | 39 | 51 | 30 |
| data_delay_ps | 230 | 209 | 244 |
| deserializer_power_mw | 0.56 | 0.49 | 0.64 |
| clock_buffer_power_mw | 1.06 | 0.93 | 1.21 |

The bench takes 6 to 7 CPU minutes a corner. We ran the signoff decks of the previous deserializer (56 ns bench) and of this one side by side with ngspice, a corner at a time, on a shared 8-core machine at a load of 4 to 10. The figures are user and system seconds of each ngspice process.

| Corner | Previous, 1,604 transistors, 56 ns | This one, 886 transistors, 48.5 ns |
|---|---|---|
| slow | 553 s | 345 s |
| tt | 587 s | 367 s |
| fast | 668 s | 392 s |

The same deck at the slow corner without the deserializer took 128 s. The deserializer's own share therefore fell from about 7 to about 4.5 CPU seconds for every simulated nanosecond.

## Margins

We ran the deck four more times with internal nodes written out, with the latch outputs moved to 130 ps and to 300 ps after their clock (data_delay=196p and 366p at slow, 161p and 331p at fast), which brackets the slicer latch's 150 to 300 ps. Every run gave word_errors = 0 on 11 words with all 8 codes on both phases. These runs are not part of the sign-off bench.

Setup is the time from the last change at a latch's D input to its gate falling through vdd/2, and hold the time from there to the next change, the smallest over every closing in the compared words. For a window gate, the two columns are the time from its counter inputs' change to the gate's clock opening it, and from its clock closing it to that change.

| Element | Slow, 130 ps | Slow, 300 ps | Fast, 130 ps | Fast, 300 ps |
|---|---|---|---|---|
| Capture latches, even Gray bits (setup, hold) | 715, 189 ps | 545, 358 ps | 795, 155 ps | 625, 325 ps |
| Capture latches, error bit | 919, 77 ps | 749, 247 ps | 901, 95 ps | 731, 265 ps |
| Capture latches, odd Gray bits | 731, 185 ps | 561, 355 ps | 796, 159 ps | 626, 330 ps |
| Output latches | 288, 388 ps | 287, 389 ps | 413, 166 ps | 411, 165 ps |
| Counter latches | 668, 244 ps | 668, 244 ps | 824, 128 ps | 824, 129 ps |
| Window gates, counter inputs | 162, 250 ps | 161, 250 ps | 321, 131 ps | 320, 131 ps |

At these edge rates the kit's slow Liberty (1.08 V, 125 °C) gives dlhq_1 a setup time of about 170 ps and a hold time of about −60 ps, and the fast Liberty (1.32 V, −40 °C) 75 ps and −26 ps. Every latch therefore keeps at least 117 ps of setup slack (the newest odd bits' output latches at slow) and 121 ps of hold slack (the error bit's capture latches at fast, with the earliest data). The output latches set the setup side because the newest odd symbol reaches them through its capture latch within the word window. No static timing run has been made on the deserializer yet.
