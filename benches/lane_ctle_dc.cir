* fuspam lane: static transfer from the pads to the slicer input
* A floating differential source at the driver end of the channel, 50 ohm a side, so the termination
* holds its own common mode and the difference swings around it. The clocks are held low.

* Gmin stepping spends about 3,500 Newton iterations on the block decks and fails before
* source stepping finds the operating point in about 300, so it is skipped. A deck whose operating point
* still fails is run again by the lane script with gmin stepping. The transistor windows keep gmin
* stepping, because source stepping fails on them at tt and fast.
.option gminsteps=0

.param tckp=1 tckn=1
.include $ROOT/build/channel/channel.spice
vdifference drivepsrc drivensrc 0
rdrivep drivepsrc drivep 50
rdriven drivensrc driven 50
xchannel drivep driven padp padn channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vdifference -1.2 1.2 0.02
wrdata ctle_dc_wave.txt v(padp,padn) v(xlane.slp,xlane.sln)
.endc
