.subckt lane_slicers vdd vss padp padn ckp ckn ibias cal
+ code48 code47 code46 code45 code44 code43 code42 code41 code40 code39 code38 code37 code36 code35
+ code34 code33 code32 code31 code30 code29 code28 code27 code26 code25 code24 code23 code22 code21
+ code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0
+ trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28
+ trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14
+ trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 ck_even ck_odd

* FRONT END
xfront padp padn ctle_outp ctle_outn ibias cal vdd vss frontend

* CLOCK BUFFERS
xbufe ckp buffer_even vdd vss clock_buffer
xbufo ckn buffer_odd vdd vss clock_buffer

* WIRES
* Estimated route resistance at 0.1 ohm/sq of Metal3, scaled by the kit's corner. The capacitance of
* each route is already the driving cell's estimated output load.
xwire_outp ctle_outp slp Rparasitic R=26     ; 130 um at 0.5 um, CTLE to the banks
xwire_outn ctle_outn sln Rparasitic R=26
xwire_even buffer_even ck_even Rparasitic R=10     ; 100 um at 1 um, clock buffer to its bank
xwire_odd buffer_odd ck_odd Rparasitic R=10

* THRESHOLD DACS
xdac_e0 code6 code5 code4 code3 code2 code1 code0 thp_e0 thn_e0 vdd vss threshold_dac
xdac_e1 code13 code12 code11 code10 code9 code8 code7 thp_e1 thn_e1 vdd vss threshold_dac
xdac_e2 code20 code19 code18 code17 code16 code15 code14 thp_e2 thn_e2 vdd vss threshold_dac
xdac_o0 code27 code26 code25 code24 code23 code22 code21 thp_o0 thn_o0 vdd vss threshold_dac
xdac_o1 code34 code33 code32 code31 code30 code29 code28 thp_o1 thn_o1 vdd vss threshold_dac
xdac_o2 code41 code40 code39 code38 code37 code36 code35 thp_o2 thn_o2 vdd vss threshold_dac
xdac_err code48 code47 code46 code45 code44 code43 code42 thp_err thn_err vdd vss threshold_dac

* SLICER BANKS
xbanke slp sln ck_even thp_e0 thn_e0 thp_e1 thn_e1 thp_e2 thn_e2 thp_err thn_err
+ trim5 trim4 trim3 trim2 trim1 trim0 trim11 trim10 trim9 trim8 trim7 trim6
+ trim17 trim16 trim15 trim14 trim13 trim12 trim41 trim40 trim39 trim38 trim37 trim36
+ qe0 qe1 qe2 qe3 vdd vss bank_even
xbanko slp sln ck_odd thp_o0 thn_o0 thp_o1 thn_o1 thp_o2 thn_o2
+ trim23 trim22 trim21 trim20 trim19 trim18 trim29 trim28 trim27 trim26 trim25 trim24
+ trim35 trim34 trim33 trim32 trim31 trim30
+ qo0 qo1 qo2 vdd vss bank_odd

.ends lane_slicers

.subckt lane vdd vss padp padn ckp ckn ibias cal
+ code48 code47 code46 code45 code44 code43 code42 code41 code40 code39 code38 code37 code36 code35
+ code34 code33 code32 code31 code30 code29 code28 code27 code26 code25 code24 code23 code22 code21
+ code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0
+ trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28
+ trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14
+ trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ err3 err2 err1 err0 clk250


* SLICERS
* The block decks take lane_slicers alone, because the deserializer loads only the latch outputs and
* the phase clocks.
xslicers vdd vss padp padn ckp ckn ibias cal
+ code48 code47 code46 code45 code44 code43 code42 code41 code40 code39 code38 code37 code36 code35
+ code34 code33 code32 code31 code30 code29 code28 code27 code26 code25 code24 code23 code22 code21
+ code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0
+ trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28
+ trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14
+ trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 ck_even ck_odd lane_slicers

* DESERIALIZER
xdeser qe0 qe1 qe2 qe3 qo0 qo1 qo2 ck_even ck_odd
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ err3 err2 err1 err0 clk250 vdd vss deserializer
.ends lane
