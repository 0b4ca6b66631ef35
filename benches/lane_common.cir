* fuspam lane fixture: levels, supply, bias and static code pins
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/bank_even.spice
.include $ROOT/spice/bank_odd.spice
.include $ROOT/spice/deserializer.spice
.include $ROOT/spice/lane.spice

* KLU takes a third off the lane's run time, and nothing here is a .noise run.
.option klu

* SUPPLY AND BIAS
* The bias current is drawn from the lane's own supply, so the energy figure includes it.
vsupply vdd 0 {vdd}
ibias vdd ibias 50u
rcal calsrc cal 1k
vcal calsrc 0 0

* CLOCKS
* Each phase has its own source so that the bench can place it on its own eye.
vckp ckpsrc 0 pulse(0 {vdd} {tckp} 40p 40p 460p 1n)
rckp ckpsrc ckp 50
vckn cknsrc 0 pulse(0 {vdd} {tckn} 40p 40p 460p 1n)
rckn cknsrc ckn 50

* LANE
xlane vdd 0 padp padn ckp ckn ibias cal
+ code48 code47 code46 code45 code44 code43 code42 code41 code40 code39 code38 code37 code36 code35
+ code34 code33 code32 code31 code30 code29 code28 code27 code26 code25 code24 code23 code22 code21
+ code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0
+ trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28
+ trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14
+ trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ err3 err2 err1 err0 clk250 lane

* LOGIC INPUT REGISTERS
* The logic's first flops load the word outputs and take them on the rising edge of clk250.
* Kit cells that the leaves already use are defined twice, and ngspice keeps the first definition.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xcap_w15 cw15 clk250 word15 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w14 cw14 clk250 word14 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w13 cw13 clk250 word13 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w12 cw12 clk250 word12 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w11 cw11 clk250 word11 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w10 cw10 clk250 word10 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w9 cw9 clk250 word9 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w8 cw8 clk250 word8 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w7 cw7 clk250 word7 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w6 cw6 clk250 word6 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w5 cw5 clk250 word5 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w4 cw4 clk250 word4 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w3 cw3 clk250 word3 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w2 cw2 clk250 word2 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w1 cw1 clk250 word1 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_w0 cw0 clk250 word0 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_e3 ce3 clk250 err3 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_e2 ce2 clk250 err2 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_e1 ce1 clk250 err1 rst_n vdd 0 sg13g2_dfrbpq_1
xcap_e0 ce0 clk250 err0 rst_n vdd 0 sg13g2_dfrbpq_1
vrst rst_n 0 {vdd}

* CODE AND TRIM PINS
* Static logic outputs, each through the 1 kohm of a weak driver. lane_params.spice holds their bits.
.include lane_params.spice
vcode0 codesrc0 0 {vdd*code_bit0}
rcode0 codesrc0 code0 1k
vcode1 codesrc1 0 {vdd*code_bit1}
rcode1 codesrc1 code1 1k
vcode2 codesrc2 0 {vdd*code_bit2}
rcode2 codesrc2 code2 1k
vcode3 codesrc3 0 {vdd*code_bit3}
rcode3 codesrc3 code3 1k
vcode4 codesrc4 0 {vdd*code_bit4}
rcode4 codesrc4 code4 1k
vcode5 codesrc5 0 {vdd*code_bit5}
rcode5 codesrc5 code5 1k
vcode6 codesrc6 0 {vdd*code_bit6}
rcode6 codesrc6 code6 1k
vcode7 codesrc7 0 {vdd*code_bit7}
rcode7 codesrc7 code7 1k
vcode8 codesrc8 0 {vdd*code_bit8}
rcode8 codesrc8 code8 1k
vcode9 codesrc9 0 {vdd*code_bit9}
rcode9 codesrc9 code9 1k
vcode10 codesrc10 0 {vdd*code_bit10}
rcode10 codesrc10 code10 1k
vcode11 codesrc11 0 {vdd*code_bit11}
rcode11 codesrc11 code11 1k
vcode12 codesrc12 0 {vdd*code_bit12}
rcode12 codesrc12 code12 1k
vcode13 codesrc13 0 {vdd*code_bit13}
rcode13 codesrc13 code13 1k
vcode14 codesrc14 0 {vdd*code_bit14}
rcode14 codesrc14 code14 1k
vcode15 codesrc15 0 {vdd*code_bit15}
rcode15 codesrc15 code15 1k
vcode16 codesrc16 0 {vdd*code_bit16}
rcode16 codesrc16 code16 1k
vcode17 codesrc17 0 {vdd*code_bit17}
rcode17 codesrc17 code17 1k
vcode18 codesrc18 0 {vdd*code_bit18}
rcode18 codesrc18 code18 1k
vcode19 codesrc19 0 {vdd*code_bit19}
rcode19 codesrc19 code19 1k
vcode20 codesrc20 0 {vdd*code_bit20}
rcode20 codesrc20 code20 1k
vcode21 codesrc21 0 {vdd*code_bit21}
rcode21 codesrc21 code21 1k
vcode22 codesrc22 0 {vdd*code_bit22}
rcode22 codesrc22 code22 1k
vcode23 codesrc23 0 {vdd*code_bit23}
rcode23 codesrc23 code23 1k
vcode24 codesrc24 0 {vdd*code_bit24}
rcode24 codesrc24 code24 1k
vcode25 codesrc25 0 {vdd*code_bit25}
rcode25 codesrc25 code25 1k
vcode26 codesrc26 0 {vdd*code_bit26}
rcode26 codesrc26 code26 1k
vcode27 codesrc27 0 {vdd*code_bit27}
rcode27 codesrc27 code27 1k
vcode28 codesrc28 0 {vdd*code_bit28}
rcode28 codesrc28 code28 1k
vcode29 codesrc29 0 {vdd*code_bit29}
rcode29 codesrc29 code29 1k
vcode30 codesrc30 0 {vdd*code_bit30}
rcode30 codesrc30 code30 1k
vcode31 codesrc31 0 {vdd*code_bit31}
rcode31 codesrc31 code31 1k
vcode32 codesrc32 0 {vdd*code_bit32}
rcode32 codesrc32 code32 1k
vcode33 codesrc33 0 {vdd*code_bit33}
rcode33 codesrc33 code33 1k
vcode34 codesrc34 0 {vdd*code_bit34}
rcode34 codesrc34 code34 1k
vcode35 codesrc35 0 {vdd*code_bit35}
rcode35 codesrc35 code35 1k
vcode36 codesrc36 0 {vdd*code_bit36}
rcode36 codesrc36 code36 1k
vcode37 codesrc37 0 {vdd*code_bit37}
rcode37 codesrc37 code37 1k
vcode38 codesrc38 0 {vdd*code_bit38}
rcode38 codesrc38 code38 1k
vcode39 codesrc39 0 {vdd*code_bit39}
rcode39 codesrc39 code39 1k
vcode40 codesrc40 0 {vdd*code_bit40}
rcode40 codesrc40 code40 1k
vcode41 codesrc41 0 {vdd*code_bit41}
rcode41 codesrc41 code41 1k
vcode42 codesrc42 0 {vdd*code_bit42}
rcode42 codesrc42 code42 1k
vcode43 codesrc43 0 {vdd*code_bit43}
rcode43 codesrc43 code43 1k
vcode44 codesrc44 0 {vdd*code_bit44}
rcode44 codesrc44 code44 1k
vcode45 codesrc45 0 {vdd*code_bit45}
rcode45 codesrc45 code45 1k
vcode46 codesrc46 0 {vdd*code_bit46}
rcode46 codesrc46 code46 1k
vcode47 codesrc47 0 {vdd*code_bit47}
rcode47 codesrc47 code47 1k
vcode48 codesrc48 0 {vdd*code_bit48}
rcode48 codesrc48 code48 1k
vtrim0 trimsrc0 0 {vdd*trim_bit0}
rtrim0 trimsrc0 trim0 1k
vtrim1 trimsrc1 0 {vdd*trim_bit1}
rtrim1 trimsrc1 trim1 1k
vtrim2 trimsrc2 0 {vdd*trim_bit2}
rtrim2 trimsrc2 trim2 1k
vtrim3 trimsrc3 0 {vdd*trim_bit3}
rtrim3 trimsrc3 trim3 1k
vtrim4 trimsrc4 0 {vdd*trim_bit4}
rtrim4 trimsrc4 trim4 1k
vtrim5 trimsrc5 0 {vdd*trim_bit5}
rtrim5 trimsrc5 trim5 1k
vtrim6 trimsrc6 0 {vdd*trim_bit6}
rtrim6 trimsrc6 trim6 1k
vtrim7 trimsrc7 0 {vdd*trim_bit7}
rtrim7 trimsrc7 trim7 1k
vtrim8 trimsrc8 0 {vdd*trim_bit8}
rtrim8 trimsrc8 trim8 1k
vtrim9 trimsrc9 0 {vdd*trim_bit9}
rtrim9 trimsrc9 trim9 1k
vtrim10 trimsrc10 0 {vdd*trim_bit10}
rtrim10 trimsrc10 trim10 1k
vtrim11 trimsrc11 0 {vdd*trim_bit11}
rtrim11 trimsrc11 trim11 1k
vtrim12 trimsrc12 0 {vdd*trim_bit12}
rtrim12 trimsrc12 trim12 1k
vtrim13 trimsrc13 0 {vdd*trim_bit13}
rtrim13 trimsrc13 trim13 1k
vtrim14 trimsrc14 0 {vdd*trim_bit14}
rtrim14 trimsrc14 trim14 1k
vtrim15 trimsrc15 0 {vdd*trim_bit15}
rtrim15 trimsrc15 trim15 1k
vtrim16 trimsrc16 0 {vdd*trim_bit16}
rtrim16 trimsrc16 trim16 1k
vtrim17 trimsrc17 0 {vdd*trim_bit17}
rtrim17 trimsrc17 trim17 1k
vtrim18 trimsrc18 0 {vdd*trim_bit18}
rtrim18 trimsrc18 trim18 1k
vtrim19 trimsrc19 0 {vdd*trim_bit19}
rtrim19 trimsrc19 trim19 1k
vtrim20 trimsrc20 0 {vdd*trim_bit20}
rtrim20 trimsrc20 trim20 1k
vtrim21 trimsrc21 0 {vdd*trim_bit21}
rtrim21 trimsrc21 trim21 1k
vtrim22 trimsrc22 0 {vdd*trim_bit22}
rtrim22 trimsrc22 trim22 1k
vtrim23 trimsrc23 0 {vdd*trim_bit23}
rtrim23 trimsrc23 trim23 1k
vtrim24 trimsrc24 0 {vdd*trim_bit24}
rtrim24 trimsrc24 trim24 1k
vtrim25 trimsrc25 0 {vdd*trim_bit25}
rtrim25 trimsrc25 trim25 1k
vtrim26 trimsrc26 0 {vdd*trim_bit26}
rtrim26 trimsrc26 trim26 1k
vtrim27 trimsrc27 0 {vdd*trim_bit27}
rtrim27 trimsrc27 trim27 1k
vtrim28 trimsrc28 0 {vdd*trim_bit28}
rtrim28 trimsrc28 trim28 1k
vtrim29 trimsrc29 0 {vdd*trim_bit29}
rtrim29 trimsrc29 trim29 1k
vtrim30 trimsrc30 0 {vdd*trim_bit30}
rtrim30 trimsrc30 trim30 1k
vtrim31 trimsrc31 0 {vdd*trim_bit31}
rtrim31 trimsrc31 trim31 1k
vtrim32 trimsrc32 0 {vdd*trim_bit32}
rtrim32 trimsrc32 trim32 1k
vtrim33 trimsrc33 0 {vdd*trim_bit33}
rtrim33 trimsrc33 trim33 1k
vtrim34 trimsrc34 0 {vdd*trim_bit34}
rtrim34 trimsrc34 trim34 1k
vtrim35 trimsrc35 0 {vdd*trim_bit35}
rtrim35 trimsrc35 trim35 1k
vtrim36 trimsrc36 0 {vdd*trim_bit36}
rtrim36 trimsrc36 trim36 1k
vtrim37 trimsrc37 0 {vdd*trim_bit37}
rtrim37 trimsrc37 trim37 1k
vtrim38 trimsrc38 0 {vdd*trim_bit38}
rtrim38 trimsrc38 trim38 1k
vtrim39 trimsrc39 0 {vdd*trim_bit39}
rtrim39 trimsrc39 trim39 1k
vtrim40 trimsrc40 0 {vdd*trim_bit40}
rtrim40 trimsrc40 trim40 1k
vtrim41 trimsrc41 0 {vdd*trim_bit41}
rtrim41 trimsrc41 trim41 1k
