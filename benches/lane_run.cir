* fuspam lane: PRBS7 from the bench driver through the channel into the transistor lane
* lane_clocks.spice places the clocks, the pin drivers hold the codes that the logic found on the model,
* and capture.spice holds the logic's capture flops on the word and err outputs.

.include lane_clocks.spice
.include capture.spice
.include $DRIVER
.include $ROOT/build/channel/channel.spice
xdriver drivep drivern pam4_driver
xchannel drivep drivern padp padn channel
vreset rst_n 0 {vdd}

.control
set num_threads=1
tran 5p $STOP 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata $ANALOG v(xlane.xslicers.slp,xlane.xslicers.sln) i(vsupply) v(vdd)
wrdata $DIGITAL v(clk250) v(cw15) v(cw14) v(cw13) v(cw12) v(cw11) v(cw10) v(cw9) v(cw8) v(cw7) v(cw6) v(cw5) v(cw4) v(cw3) v(cw2) v(cw1) v(cw0) v(ce3) v(ce2) v(ce1) v(ce0)
.endc
