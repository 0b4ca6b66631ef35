# Flags declared inside always_ff

## What failed

fuspam_cal first declared two flags (`flag` and `next_slicer`) inside its always_ff block and set them with blocking
assignments before use. Verilator and Icarus accepted it. Yosys read_slang warned "asynchronous load value missing"
for both, because it infers a register with the block's asynchronous reset and finds no reset value for it.

## Fix

Both flags are computed in an always_comb block from the search step, the majority and the codes, and the always_ff
block only reads them. The three tools now read the file without a warning (`make rtl-check`).
