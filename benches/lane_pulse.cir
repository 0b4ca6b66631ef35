* fuspam lane: pulse response at the slicer input
* One symbol at level 2 on a background of level 1 from the bench driver, through the channel, with
* both banks clocked and every DAC at mid code, so the CTLE sees its real load and kickback.

.param tckp=220p tckn=720p
.include $DRIVER
.include $ROOT/build/channel/channel.spice
xdriver drivep drivern pam4_driver
xchannel drivep drivern padp padn channel

.control
set num_threads=1
tran 5p $STOP 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata $WAVE v(xlane.slp,xlane.sln)
.endc
