fuspam front end: return loss, pad capacitance, CTLE THD and headroom, pulse response and cal residual

.include $ROOT/spice/frontend.spice
.include $ROOT/spice/bank_even.spice
.include $ROOT/spice/bank_odd.spice
.include $ROOT/build/channel/channel.spice
.include $ROOT/build/frontend/prbs7_driver.spice

* Ends of the DC-coupled partner's common-mode range.
.param cm_low = 0.85
.param cm_high = 0.95

* SLICER LOAD
* The lane's two banks behind its CTLE-to-bank route, each slicer on its own threshold DAC at mid
* code (64) and trimmed at mid code (32).
.subckt slicer_load outp outn ck ckb vdd vss
xwirep outp slp Rparasitic R=26     ; 130 um at 0.5 um of Metal3, as in the lane
xwiren outn sln Rparasitic R=26
xdac_e0 vdd vss vss vss vss vss vss thp_e0 thn_e0 vdd vss threshold_dac
xdac_e1 vdd vss vss vss vss vss vss thp_e1 thn_e1 vdd vss threshold_dac
xdac_e2 vdd vss vss vss vss vss vss thp_e2 thn_e2 vdd vss threshold_dac
xdac_err vdd vss vss vss vss vss vss thp_err thn_err vdd vss threshold_dac
xdac_o0 vdd vss vss vss vss vss vss thp_o0 thn_o0 vdd vss threshold_dac
xdac_o1 vdd vss vss vss vss vss vss thp_o1 thn_o1 vdd vss threshold_dac
xdac_o2 vdd vss vss vss vss vss vss thp_o2 thn_o2 vdd vss threshold_dac
xbanke slp sln ck thp_e0 thn_e0 thp_e1 thn_e1 thp_e2 thn_e2 thp_err thn_err
+ vdd vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss
+ qe0 qe1 qe2 qe3 vdd vss bank_even
xbanko slp sln ckb thp_o0 thn_o0 thp_o1 thn_o1 thp_o2 thn_o2
+ vdd vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss
+ qo0 qo1 qo2 vdd vss bank_odd
.ends slicer_load

* HELD SLICER LOAD
* The same banks with their clocks held, for the sine copies. A held slicer draws nothing through its
* threshold pair, so one DAC at mid code sets every pair's level and the bench saves six DACs a copy.
.subckt held_load outp outn ck vdd vss
xwirep outp slp Rparasitic R=26
xwiren outn sln Rparasitic R=26
xdac vdd vss vss vss vss vss vss thp thn vdd vss threshold_dac
xbanke slp sln ck thp thn thp thn thp thn thp thn
+ vdd vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss
+ qe0 qe1 qe2 qe3 vdd vss bank_even
xbanko slp sln ck thp thn thp thn thp thn
+ vdd vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss
+ qo0 qo1 qo2 vdd vss bank_odd
.ends held_load

* DELAY SLICERS
* One slicer a phase on its own DAC and latch, behind the same route. The odd one only keeps the two
* clocks equally loaded.
.subckt delay_slicers outp outn ck ckb q vdd vss
xwirep outp slp Rparasitic R=26
xwiren outn sln Rparasitic R=26
xdac_even vdd vss vss vss vss vss vss thp_even thn_even vdd vss threshold_dac
xdac_odd vdd vss vss vss vss vss vss thp_odd thn_odd vdd vss threshold_dac
xeven slp sln thp_even thn_even ck outp_even outn_even vdd vss vss vss vss vss vdd vss strongarm
xlatch_even outn_even outp_even q qb_even vdd vss sr_latch
xodd slp sln thp_odd thn_odd ckb outp_odd outn_odd vdd vss vss vss vss vss vdd vss strongarm
xlatch_odd outn_odd outp_odd q_odd qb_odd vdd vss sr_latch
.ends delay_slicers

* SUPPLIES AND CLOCKS
vslicer vdds 0 {vdd}
vclock cke 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
vclockb ckbe 0 pulse(0 {vdd} 500p 40p 40p 460p 1n)
rclock cke ck 50
rclockb ckbe ckb 50
vheld ckheldsource 0 0
rheld ckheldsource ckheld 50

* SINE AND AC AT THE PADS
* The sine is set after the AC analysis, so that each pad sees what the driver's outer level at
* 1 GHz gives through the channel. The slicers are held in precharge, because their kickback at 1
* and 2 GHz would land on the harmonics. Copy a is AC-coupled by bench DC blocks and runs at the
* slice's own input common mode; copies l and h are DC-coupled at the ends of the partner's range.
vsupa vdda 0 {vdd}
ibiasa vdda biasa 50u
vcala cala 0 0
vsinep semfp 0 dc 0.9 ac 1 sin(0.9 0 1g)
vsinen semfn 0 dc 0.9 ac 1 180 sin(0.9 0 1g)
rsinep semfp blockap 50
rsinen semfn blockan 50
cblockap blockap padap 100n
cblockan blockan padan 100n
xfronta padap padan outap outan biasa cala vdda 0 frontend
xloada outap outan ckheld vdds 0 held_load

vsupl vddl 0 {vdd}
ibiasl vddl biasl 50u
vcall call 0 0
vsinelp semflp 0 dc {cm_low} ac 1 sin({cm_low} 0 1g)
vsineln semfln 0 dc {cm_low} ac 1 180 sin({cm_low} 0 1g)
rsinelp semflp padlp 50
rsineln semfln padln 50
xfrontl padlp padln outlp outln biasl call vddl 0 frontend
xloadl outlp outln ckheld vdds 0 held_load

vsuph vddh 0 {vdd}
ibiash vddh biash 50u
vcalh calh 0 0
vsinehp semfhp 0 dc {cm_high} ac 1 sin({cm_high} 0 1g)
vsinehn semfhn 0 dc {cm_high} ac 1 180 sin({cm_high} 0 1g)
rsinehp semfhp padhp 50
rsinehn semfhn padhn 50
xfronth padhp padhn outhp outhn biash calh vddh 0 frontend
xloadh outhp outhn ckheld vdds 0 held_load

* PRBS7 THROUGH THE CHANNEL WITH CAL SET
* The AC sources add 1 V differential to the open-circuit voltage behind the driver, for the
* pulse response from the driver to the slicer input. They are zero in the transient.
vsupc vddc 0 {vdd}
ibiasc vddc biasc 50u
vcalc calc 0 {vdd}
xdriver drvcp drvcn pam4_driver
vstepp chancp drvcp dc 0 ac 0.5
vstepn chancn drvcn dc 0 ac 0.5 180
xchanc chancp chancn padcp padcn channel
xfrontc padcp padcn outcp outcn biasc calc vddc 0 frontend
xloadc outcp outcn ck ckb vdds 0 slicer_load

* STEPS FOR THE SAMPLING DELAY
* A floating source at the pads of a fifth front end steps by 100 mV differential (EMF) once a
* clock period, down and up in turn, so the termination keeps its own common mode. The steps are
* stacked in series, so that the control block can move each one before it happens. Each is centred
* 50 ps into its clock period, the middle of the search.
vsupd vddd 0 {vdd}
ibiasd vddd biasd 50u
vcald cald 0 0
vdelay_base step_lead stepdn -0.05
vdelay_lead step_1 step_lead pwl(0 0 1.01n 0 1.09n 0.1)
vdelay_1 step_2 step_1 pwl(0 0 2.01n 0 2.09n -0.1)
vdelay_2 step_3 step_2 pwl(0 0 3.01n 0 3.09n 0.1)
vdelay_3 step_4 step_3 pwl(0 0 4.01n 0 4.09n -0.1)
vdelay_4 step_5 step_4 pwl(0 0 5.01n 0 5.09n 0.1)
vdelay_5 step_6 step_5 pwl(0 0 6.01n 0 6.09n -0.1)
vdelay_6 step_7 step_6 pwl(0 0 7.01n 0 7.09n 0.1)
vdelay_7 step_8 step_7 pwl(0 0 8.01n 0 8.09n -0.1)
vdelay_8 stepdp step_8 pwl(0 0 9.01n 0 9.09n 0.1)
rdelayp stepdp paddp 50
rdelayn stepdn paddn 50
xfrontd paddp paddn outdp outdn biasd cald vddd 0 frontend
xdelay outdp outdn ck ckb qdelay vdds 0 delay_slicers

.control
set num_threads=1
option noinit
set fourgridsize=500
set wr_singlescale
set wr_vecnames

* Every analysis finds its operating point by source stepping alone (no direct try, no gmin
* stepping, no transient operating point). The direct try fails at every corner, and gmin stepping
* takes more iterations. A failed search must stop the run, because ngspice's transient operating
* point leaves the AC-coupled pads millivolts away from their common mode, which settles in
* milliseconds.
optran 0 0 1 0 10u 0

* RETURN LOSS AND PAD CAPACITANCE
* The side impedance is read at the pad, behind the DC block, and S11 is taken against 50 ohm a
* side. The pad capacitance is read at 1 GHz and the termination resistance at 10 MHz.
let cal_level = @vcalc[dc]
set cal_volts = "$&cal_level"
alter vcalc dc=0
ac dec 50 10meg 2g
let vd = v(padap) - v(padan)
let id = (v(semfp) - v(blockap)) / 50
let side = vd / (2 * id)
let s11_db = db((side - 50) / (side + 50))
let cside_ff = imag(1 / side) / (2 * pi * frequency) * 1e15
let rside = real(side)
let gain_db = db((v(outap) - v(outan)) / vd)
meas ac return_loss_db max s11_db from=10meg to=2g
meas ac pad_capacitance_ff find cside_ff at=1g
meas ac termination_ohms find rside at=10meg
meas ac ctle_gain_dc_db find gain_db at=10meg
meas ac ctle_gain_1g_db find gain_db at=1g
meas ac ctle_gain_peak_db max gain_db from=10meg to=2g

* SINE AMPLITUDE
* The outer level's pad amplitude at 1 GHz is the driver EMF times the channel's response, with
* the driver's own 50 ohm and 200 fF pole (0.8 V is its outer-level EMF, differential peak).
* Each copy's EMF is scaled by its own pad response.
let cm_low = @vsinelp[dc]
let cm_high = @vsinehp[dc]
set cm_low_volts = "$&cm_low"
set cm_high_volts = "$&cm_high"
let driver_outer = 0.8
let driver_pole = 1 / sqrt(1 + (2 * pi * 1e9 * 50 * 200e-15)^2)
let channel_pad = mag(v(padcp) - v(padcn))
let pad_a = mag((v(padap) - v(padan)) / (v(semfp) - v(semfn)))
let pad_l = mag((v(padlp) - v(padln)) / (v(semflp) - v(semfln)))
let pad_h = mag((v(padhp) - v(padhn)) / (v(semfhp) - v(semfhn)))
meas ac channel_pad_1g find channel_pad at=1g
meas ac pad_a_1g find pad_a at=1g
meas ac pad_l_1g find pad_l at=1g
meas ac pad_h_1g find pad_h at=1g
let sine_pad_mv = 1000 * driver_outer * driver_pole * channel_pad_1g
echo "sine_pad_mv = $&sine_pad_mv"
let side_a = driver_outer * driver_pole * channel_pad_1g / pad_a_1g / 2
let side_l = driver_outer * driver_pole * channel_pad_1g / pad_l_1g / 2
let side_h = driver_outer * driver_pole * channel_pad_1g / pad_h_1g / 2
alter @vsinep[sin] = [ 0.9 $&side_a 1g ]
alter @vsinen[sin] = [ 0.9 -$&side_a 1g ]
alter @vsinelp[sin] = [ $cm_low_volts $&side_l 1g ]
alter @vsineln[sin] = [ $cm_low_volts -$&side_l 1g ]
alter @vsinehp[sin] = [ $cm_high_volts $&side_h 1g ]
alter @vsinehn[sin] = [ $cm_high_volts -$&side_h 1g ]

* CHANNEL AND FRONT END RESPONSE
* 25 MHz steps to 25 GHz, so the post script's pulse response spans 40 ns.
ac lin 1000 25meg 25g
let response = v(xloadc.slp) - v(xloadc.sln)
wrdata frontend_response.txt real(response) imag(response)
alter vcalc dc=$cal_volts

* TRANSIENT
save v(outap) v(outan) v(outlp) v(outln) v(outhp) v(outhn)
+ v(padap) v(padan) v(vdda) i(vsupa)
+ @n.xfronta.xctle.xm1.nsg13_lv_nmos[vsat] @n.xfronta.xctle.xm2.nsg13_lv_nmos[vsat]
+ @n.xfronta.xctle.xm3.nsg13_lv_nmos[vsat] @n.xfronta.xctle.xm4.nsg13_lv_nmos[vsat]
+ @n.xfrontl.xctle.xm1.nsg13_lv_nmos[vsat] @n.xfrontl.xctle.xm2.nsg13_lv_nmos[vsat]
+ @n.xfrontl.xctle.xm3.nsg13_lv_nmos[vsat] @n.xfrontl.xctle.xm4.nsg13_lv_nmos[vsat]
+ @n.xfronth.xctle.xm1.nsg13_lv_nmos[vsat] @n.xfronth.xctle.xm2.nsg13_lv_nmos[vsat]
+ @n.xfronth.xctle.xm3.nsg13_lv_nmos[vsat] @n.xfronth.xctle.xm4.nsg13_lv_nmos[vsat]
+ @n.xfronta.xctle.xm3.nsg13_lv_nmos[ids] @n.xfronta.xctle.xm4.nsg13_lv_nmos[ids]
+ @n.xfrontl.xctle.xm3.nsg13_lv_nmos[ids] @n.xfrontl.xctle.xm4.nsg13_lv_nmos[ids]
+ @n.xfronth.xctle.xm3.nsg13_lv_nmos[ids] @n.xfronth.xctle.xm4.nsg13_lv_nmos[ids]
+ v(xloadc.slp) v(xloadc.sln) v(ck) v(ckb) v(xdelay.slp) v(xdelay.sln) v(qdelay) v(vdds)

* Bisection of the delay step's position, one test a clock period from 2 ns. The run stops after
* each decision and moves the next step before it resumes. The search vectors are made once the
* transient's plot is current, because those of an earlier plot are out of reach there. A failed
* read leaves an impossible value, which the post script rejects.
echo "test crossing_s seen" > frontend_steps.txt
stop when time > 2.65n
tran 5p 16n 0 10p
let early = -150e-12
let late = 250e-12
let tests = 8
let test = 1
let edge = 2e-9
while test le tests
  delete all
  let decision = -1
  let decision = v(qdelay)[length(time) - 1]
  let position = (early + late) / 2
  let rising = test - 2 * floor(test / 2) eq 0
  let seen = 2
  if decision gt -0.5
    let seen = (decision gt v(vdds)[0] / 2) eq rising
  end
  if seen eq 1
    let early = position
  else
    let late = position
  end
  let decision_{$&test} = seen
  if test lt tests
    let next = test + 1
    let sign = 0.1 - 0.2 * rising
    let ramp_start = edge + 1e-9 + (early + late) / 2 - 40e-12
    let ramp_end = ramp_start + 80e-12
    set step_source = vdelay_$&next
    alter @{$step_source}[pwl] = [ 0 0 $&ramp_start 0 $&ramp_end $&sign ]
    let edge = edge + 1e-9
    let stop_at = edge + 650e-12
    stop when time > $&stop_at
  end
  resume
  let test = test + 1
end

* OPERATING POINT
* The transient's first point is the bench's operating point, with cal set on the PRBS copy.
let output_cm_v = (v(outap)[0] + v(outan)[0]) / 2
let input_cm_v = (v(padap)[0] + v(padan)[0]) / 2
let ctle_power_mw = -v(vdda)[0] * i(vsupa)[0] * 1000
echo "output_cm_v = $&output_cm_v"
echo "input_cm_v = $&input_cm_v"
echo "ctle_power_mw = $&ctle_power_mw"

* TAIL CURRENT
let tails_a = @n.xfronta.xctle.xm3.nsg13_lv_nmos[ids] + @n.xfronta.xctle.xm4.nsg13_lv_nmos[ids]
let tails_l = @n.xfrontl.xctle.xm3.nsg13_lv_nmos[ids] + @n.xfrontl.xctle.xm4.nsg13_lv_nmos[ids]
let tails_h = @n.xfronth.xctle.xm3.nsg13_lv_nmos[ids] + @n.xfronth.xctle.xm4.nsg13_lv_nmos[ids]
let ctle_bias_ma = 1000 * tails_a[0]
let ctle_bias_cm_low_ma = 1000 * tails_l[0]
let ctle_bias_cm_high_ma = 1000 * tails_h[0]
echo "ctle_bias_ma = $&ctle_bias_ma"
echo "ctle_bias_cm_low_ma = $&ctle_bias_cm_low_ma"
echo "ctle_bias_cm_high_ma = $&ctle_bias_cm_high_ma"

* THD
* fourier reads the last period, harmonics 2 to 9.
let outa = v(outap) - v(outan)
let outl = v(outlp) - v(outln)
let outh = v(outhp) - v(outhn)
fourier 1g outa outl outh
let ctle_thd_db = 20 * log10(thd11 / 100)
let ctle_thd_cm_low_db = 20 * log10(thd12 / 100)
let ctle_thd_cm_high_db = 20 * log10(thd13 / 100)
let thd_output_mv = 1000 * fourier11[1][1]
echo "ctle_thd_db = $&ctle_thd_db"
echo "ctle_thd_cm_low_db = $&ctle_thd_cm_low_db"
echo "ctle_thd_cm_high_db = $&ctle_thd_cm_high_db"
echo "thd_output_mv = $&thd_output_mv"

* SATURATION MARGINS
* Vds - Vdsat of the tails and of the input pair, worst over the sine's last period.
let pair_a = min(@n.xfronta.xctle.xm1.nsg13_lv_nmos[vsat], @n.xfronta.xctle.xm2.nsg13_lv_nmos[vsat])
let tail_a = min(@n.xfronta.xctle.xm3.nsg13_lv_nmos[vsat], @n.xfronta.xctle.xm4.nsg13_lv_nmos[vsat])
let pair_l = min(@n.xfrontl.xctle.xm1.nsg13_lv_nmos[vsat], @n.xfrontl.xctle.xm2.nsg13_lv_nmos[vsat])
let tail_l = min(@n.xfrontl.xctle.xm3.nsg13_lv_nmos[vsat], @n.xfrontl.xctle.xm4.nsg13_lv_nmos[vsat])
let pair_h = min(@n.xfronth.xctle.xm1.nsg13_lv_nmos[vsat], @n.xfronth.xctle.xm2.nsg13_lv_nmos[vsat])
let tail_h = min(@n.xfronth.xctle.xm3.nsg13_lv_nmos[vsat], @n.xfronth.xctle.xm4.nsg13_lv_nmos[vsat])
meas tran pair_margin min pair_a from=15n to=16n
meas tran tail_margin min tail_a from=15n to=16n
meas tran pair_margin_low min pair_l from=15n to=16n
meas tran tail_margin_low min tail_l from=15n to=16n
meas tran pair_margin_high min pair_h from=15n to=16n
meas tran tail_margin_high min tail_h from=15n to=16n
let pair_margin_mv = 1000 * pair_margin
let tail_margin_mv = 1000 * tail_margin
let pair_margin_cm_low_mv = 1000 * pair_margin_low
let tail_margin_cm_low_mv = 1000 * tail_margin_low
let pair_margin_cm_high_mv = 1000 * pair_margin_high
let tail_margin_cm_high_mv = 1000 * tail_margin_high
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_cm_low_mv = $&pair_margin_cm_low_mv"
echo "tail_margin_cm_low_mv = $&tail_margin_cm_low_mv"
echo "pair_margin_cm_high_mv = $&pair_margin_cm_high_mv"
echo "tail_margin_cm_high_mv = $&tail_margin_cm_high_mv"

* CAL RESIDUAL
* Read from 6 ns, once the channel (about 4 ns) and the driver start have settled. The peak
* includes the slicers' own kickback. The post script reads the residual around the sampling
* instants from the record, on ngspice's own time points.
let outc = v(xloadc.slp) - v(xloadc.sln)
meas tran residual_max max outc from=6n to=16n
meas tran residual_min min outc from=6n to=16n
let cal_residual_mv = 1000 * max(abs(residual_max), abs(residual_min))
echo "cal_residual_mv = $&cal_residual_mv"
wrdata frontend_residual.txt outc v(ck) v(ckb)

* DELAY STEPS
* Each step's crossing at the slicer input, and whether the slicer took its new level.
let test = 1
let from = 2e-9 - 400e-12
while test le tests
  let crossing = -1
  meas tran crossing when v(xdelay.slp)=v(xdelay.sln) cross=1 td=$&from
  let seen = decision_{$&test}
  echo "$&test $&crossing $&seen" >> frontend_steps.txt
  let from = from + 1e-9
  let test = test + 1
end
.endc

.end
