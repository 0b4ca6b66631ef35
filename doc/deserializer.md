# Clocking and deserializer

Each phase clock (ckp, ckn) enters its own clock buffer, which drives the four strongarm clk pins of its bank and the deserializer's phase clock pin on one net (ck_even, ck_odd). The deserializer turns each phase's three data latch outputs into a Gray pair, demultiplexes each phase 1:4 on its own clock, and presents word[15:0] and err[3:0] to the logic on clk250, a quarter of ck_even. Every leaf is an xschem schematic. The clock buffer is drawn in sg13_lv MOS and the other three leaves in kit standard cells.

## Clock buffer

The buffer is two inverters, 8 µm / 16 µm into 28 µm / 60 µm (n / p). The 50 Ω clock source sees about 30 fF. The last stage drives about 165 fF (four strongarm clk pins, the deserializer's clock pins on that phase and 100 µm of wire), so its edges stay under 60 ps at the slow corner. Both phases use the same cell. The even phase clock carries 15 clock pins of the deserializer and the odd one 10, which moves the two buffer delays apart by about 1 ps. In the lane, each buffer reaches its bank and the deserializer through an estimated 10 Ω of route resistance (Rparasitic, 100 µm of 1 µm Metal3), which adds about 1.5 ps to the edge.

## Data path of one phase

- **Encoder.** msb = t1 and lsb = t0 XOR t2 (sg13g2_buf_1 and sg13g2_xor2_1), so 000, 001, 011 and 111 read 00, 01, 11 and 10, and the non-thermometer code 101 reads 00. The error bit of the even phase has no encoder.
- **Shift.** Four dfrbp_1 on the phase clock. The first one captures the latch output at the rising edge after the one on which it was decided. The latch output changes 150 to 300 ps after that edge and holds until 150 ps after the next, so the flop samples near the end of that window, where the hold side is the one to watch.
- **Hold.** Four dlhq_1, open during the high phase of every fourth phase clock cycle (ck_hold_even, ck_hold_odd). They close 500 ps after the shift register moves and reopen 4 ns later, which gives the output latches a steady 3.5 ns window that covers both phases.
- **Output.** Four dllrq_1, open while clk250 is low. Their inputs are steady for more than 450 ps before clk250 falls and for about 1 ns after it rises (see Margins), so the word changes only at the falling edge of clk250 and the logic's rising edge sees about 2 ns either side.

Each demux instance is one bit of one phase. The even phase has three (msb, lsb and the error bit), the odd phase two.

## Divider and hold clocks

A two-flop Johnson counter on ck_even steps through 00, 10, 11 and 01. All four states are in its loop, so it needs no reset and starts from any state. clk250 is the first flop (through sg13g2_buf_2), and load_even (state 10) enables the even clock gate (lgcp_1), so ck_hold_even is high for the first half of the cycle after load_even. clk250 falls one ck_even cycle after ck_hold_even closes.

The odd hold clock must come from the same frame, so every word starts with an even symbol. load_even changes 150 to 400 ps after a ck_even edge, which is too close to the ck_odd edge 500 ps later for a flop. It therefore passes through a dlhq_1 that is open while ck_odd is high. That latch opens about 500 ps after load_even moves and closes as it moves again, so load_odd changes only just after a ck_odd rising edge. The odd clock gate then opens on the ck_odd edge that follows the even one by 500 ps, and the odd hold latches take the four odd symbols that each follow one of the even symbols of the word.

## Word and latency

Let E be the last ck_even rising edge before a clk250 falling edge. The word launched at that falling edge holds:

| Bits | Symbol |
|---|---|
| word[15:14], err[3] | even, decided at E − 5 periods |
| word[13:12] | odd, decided at E − 4.5 periods |
| word[11:10], err[2] | even, E − 4 periods |
| word[9:8] | odd, E − 3.5 periods |
| word[7:6], err[1] | even, E − 3 periods |
| word[5:4] | odd, E − 2.5 periods |
| word[3:2], err[0] | even, E − 2 periods |
| word[1:0] | odd, E − 1.5 periods |

clk250 falls 250 ps (fast) to 485 ps (slow) after E, and the word follows 180 to 440 ps later. The oldest symbol therefore reaches the word 5.4 to 5.9 ns after the ck_even edge that decided it, and the newest 1.9 to 2.4 ns after its ck_odd edge. Which even symbol opens a word depends on the divider's state at power-up, which the logic does not need to know.

## Ports

| Cell | Ports in order |
|---|---|
| clock_buffer | in out vdd vss |
| thermometer_encoder | t0 t1 t2 msb lsb vdd vss |
| demux | d ck ck_hold clk250 q3 q2 q1 q0 vdd vss (q3 oldest) |
| divider | ck_even ck_odd clk250 ck_hold_even ck_hold_odd vdd vss |
| deserializer (spice/deserializer.spice) | q_even0 .. q_even3 q_odd0 .. q_odd2 ck_even ck_odd word15 .. word0 err3 .. err0 clk250 vdd vss |

## Testbench

benches/deserializer.sp drives both phase clocks through 50 Ω with 40 ps edges into two clock buffers. Each buffer drives four real strongarms (trim code 32, 20 mV input) and the deserializer. The seven latch outputs are square waves through 2 kΩ with 50 ps edges and the latch's own 7.5 fF of wire, changing about 200 ps after their phase clock. The bit periods of a phase are 2, 3 and 5 symbols (7 for the error bit), which are coprime, so every thermometer and non-thermometer code appears on both phases within 30 symbols. Every word bit carries 7 fF of logic input and clk250 20 fF.

model/deserializer_words.py reads the waveforms that the deck writes. It reads each applied symbol at 70 % of the clock period after its edge (an input between 20 % and 80 % of vdd there fails the run), builds the expected word of each clk250 falling edge from the latency above, and compares it with the word at the next rising edge. Words launched in the first 10 ns are power-up flush and are not counted. The word delay is taken from each word or err crossing of vdd/2 to the nearest clk250 falling edge, so a bit that moves early shows as a negative delay.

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
| word_delay_min_ps | 252 | 367 | 179 |
| word_delay_max_ps | 304 | 439 | 214 |
| codes_even, codes_odd | 8, 8 | 8, 8 | 8, 8 |
| clock_delay_even_ps, clock_delay_odd_ps | 66, 65 | 88, 87 | 51, 51 |
| clock_edge_max_ps | 41 | 55 | 32 |
| data_delay_ps | 228 | 207 | 242 |
| deserializer_power_mw | 1.31 | 1.15 | 1.48 |
| clock_buffer_power_mw | 1.15 | 1.00 | 1.31 |

The bench takes about 4.5 CPU minutes at tt and 6 at fast. In a larger deck the deserializer costs about 5 CPU seconds for every simulated nanosecond.

## Margins

We ran the deck twice more with internal nodes written out: at the slow corner with the latch outputs moved to 302 ps after ck_even (data_delay=370p), and at the fast corner with them at 132 ps (data_delay=165p), which brackets the latch's 150 to 300 ps. Both gave word_errors = 0 on 11 words with all 8 codes on both phases. These runs are not part of the sign-off bench.

| Point | Slow, late data | Fast, early data |
|---|---|---|
| Shift flop input moves after its clock edge (earliest, latest) | 294, 454 ps | 125, 214 ps |
| Hold latch input steady before it closes | 411 ps | 454 ps |
| Hold latch input steady after it closes | 550 ps | 510 ps |
| Output latch input steady before clk250 falls | 461 ps | 479 ps |
| Output latch input steady after clk250 rises | 1045 ps | 1020 ps |
| clk250 falling edge after ck_even | 484 ps | 249 ps |

The earliest move at a shift flop is the error bit, which has no encoder. At these edge rates the kit's fast Liberty (1.32 V, −40 °C) gives dfrbp_1 a hold time of about −30 ps and the slow Liberty (1.08 V, 125 °C) a setup time of about 190 ps, so the shift flops keep about 150 ps on the hold side and 350 ps on the setup side. No static timing run has been made on the deserializer yet.
