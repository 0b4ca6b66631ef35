* fuspam lane: pulse response at the slicer input
* One symbol at level 2 on a background of level 1 from the bench driver, through the channel, with
* every DAC at mid code and both banks' clocks held low. The slicers stay in precharge, so the CTLE sees
* their load but the pulse carries no sampling dip. The clocks are placed from this pulse, and a dip
* in it would pull the placement toward the instants at which the slicers fired here.

.param tckp=1 tckn=1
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
