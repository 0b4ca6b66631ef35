* fuspam lane: PRBS7 from the bench driver through the channel into the transistor lane
* lane_clocks.spice places the clocks, and lane_params.spice holds the codes that the logic found on the model.

.include lane_clocks.spice
.include driver.spice
.include $ROOT/build/channel/channel.spice
xdriver drivep drivern pam4_driver
xchannel drivep drivern padp padn channel

.control
set num_threads=1
tran 5p $STOP 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata lane_analog.txt v(xlane.slp,xlane.sln) i(vsupply) v(vdd)
wrdata lane_digital.txt v(clk250) v(word15) v(word14) v(word13) v(word12) v(word11) v(word10) v(word9) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0) v(err3) v(err2) v(err1) v(err0)
.endc
