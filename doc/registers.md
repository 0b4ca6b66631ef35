# fuspam_ctrl ports and registers

fuspam_ctrl is the lane's logic. It runs on one clock, clk250, with rst_n asserted asynchronously and released
synchronously. It takes the lane's word and error bits, calibrates the slicer offsets, trains and tracks the
thresholds, checks PRBS7 and hands 32-bit words to the port.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | clk250 from the lane |
| rst_n | in | 1 | asynchronous assert, synchronous release |
| word_in | in | 16 | eight symbols as Gray pairs (MSB, LSB), oldest in bits 15:14, even phase first |
| err_in | in | 4 | error slicer decisions of the four even symbols, oldest in bit 3 |
| dac_code | out | 49 | seven 7-bit threshold codes, field s in bits 7s+6:7s |
| trim_code | out | 42 | seven 6-bit offset trims, field s in bits 6s+5:6s |
| cal | out | 1 | CTLE mute during offset calibration |
| rx_word | out | 32 | sixteen symbols, oldest in bits 31:30 |
| rx_valid | out | 1 | rx_word is new, every second clk250 cycle |
| reg_addr | in | 6 | register address |
| reg_wdata | in | 16 | write data, taken when reg_we is high |
| reg_we | in | 1 | write enable |
| reg_rdata | out | 16 | read data of reg_addr, one cycle after the address |
| trained | out | 1 | state is RUN |
| fail | out | 1 | state is FAIL |

Slicer fields, in the order of dac_code and trim_code:

| Field | Slicer | Threshold |
|---|---|---|
| 0, 1, 2 | even data e0, e1, e2 | lower, middle, upper |
| 3, 4, 5 | odd data o0, o1, o2 | lower, middle, upper |
| 6 | even error slicer | the level in dwell |

A slicer's output is high when its input is above its threshold. A higher DAC code raises the threshold, and a
higher trim code raises the slicer's trip point. Mid codes are 64 (DAC) and 32 (trim).

## Registers

Sixteen bits each. Unused bits read 0.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CONTROL | rw | 0 start (write 1 to start training from CAL, reads 0), 1 mirror filter mode, 2 live traffic (the PRBS7 checker is not required to leave TRACK), 3 skip calibration (training starts at INIT with the TRIM registers and trip codes at mid code), 4 clear the PRBS7 counters (reads 0) |
| 0x01 | DWELL | rw | dwell length in words, default 256 |
| 0x02 | START_LEVELS | rw | 6:0 outer start level, 14:8 inner start level, in LSB from the error slicer's trip code; default 15 and 6 |
| 0x03 | STATUS | ro | 2:0 state (0 IDLE, 1 CAL, 2 INIT, 3 TRACK, 4 RUN, 5 FAIL), 3 trained, 4 fail, 5 CAL time-out, 6 TRACK time-out, 7 a slicer failed calibration, 9:8 INIT retries, 10 PRBS7 checker locked |
| 0x04 | CAL_FAILED | ro | 6:0 slicers that failed calibration, bit s for field s |
| 0x05 | SETTLE_WORDS | ro | words from the first INIT to RUN, saturating at 0xFFFF |
| 0x08 to 0x0B | LEVEL0 to LEVEL3 | ro | 8:0 tracked level as a DAC code with two fractional bits |
| 0x10 to 0x16 | DAC0 to DAC6 | ro | 6:0 DAC code of field s |
| 0x18 to 0x1E | TRIM0 to TRIM6 | rw | 5:0 trim code of field s; calibration overwrites them |
| 0x20 to 0x26 | TRIP0 to TRIP6 | ro | 6:0 trip code of field s, the DAC code at which the trimmed slicer trips at zero input |
| 0x28, 0x29 | ERRORS | ro | PRBS7 symbol errors, low and high halves, saturating |
| 0x2A, 0x2B | SYMBOLS | ro | PRBS7 symbols checked, low and high halves, saturating |

Addresses 0x30 to 0x3F are kept for the tracking core's status.
