* fuspam lane: pulse response at the slicer input
* One symbol at level 2 on a background of level 1 from the bench driver, through the channel, with
* both banks clocked and every DAC at mid code, so the CTLE sees its real load and kickback.

* Gmin stepping spends about 3,500 Newton iterations on the block decks and fails before
* source stepping finds the operating point in about 300, so it is skipped. A deck whose operating point
* still fails is run again by the lane script with gmin stepping. The transistor windows keep gmin
* stepping, because source stepping fails on them at tt and fast.
.option gminsteps=0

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
