# Deserializer testbench: odd msb bits never changed

## Cause

The odd phase's t1 input, which alone makes the odd msb, had a period of 2 symbols. A word takes 4 symbols of a phase, so each odd msb slot saw the same value in every word, and word13, word9, word5 and word1 never changed. Their values were compared, but word_delay_min_ps and word_delay_max_ps never saw them move.

## Fix

The odd phase's t0 now has the 2-symbol period and t1 the 5-symbol one, as on the even phase. Every code still appears within 30 symbols, and every word and err bit now changes during the compared words.
