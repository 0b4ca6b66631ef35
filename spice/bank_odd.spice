.subckt bank_odd inp inn ck thp0 thn0 thp1 thn1 thp2 thn2
+ trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ q0 q1 q2 vdd vss

* DATA SLICERS
xs0 inp inn thp0 thn0 ck outp0 outn0 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 vdd vss strongarm
xl0 outn0 outp0 q0 qb0 vdd vss sr_latch
xs1 inp inn thp1 thn1 ck outp1 outn1 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 vdd vss strongarm
xl1 outn1 outp1 q1 qb1 vdd vss sr_latch
xs2 inp inn thp2 thn2 ck outp2 outn2 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 vdd vss strongarm
xl2 outn2 outp2 q2 qb2 vdd vss sr_latch

* DUMMY SLICER
* Matches the even bank's clock and input load at mid trim. Its threshold pair is parked at 0.75 and
* 0.67 vdd by its own divider, so its kickback stays off the o1 DAC.
xs3 inp inn park_p park_n ck outp3 outn3 vdd vss vss vss vss vss vdd vss strongarm
xl3 outn3 outp3 q3 qb3 vdd vss sr_latch
xpark_top vdd park_p vss rppd w=1u l=23u m=1 b=0     ; 6 kohm, 40 uA through the divider
xpark_mid park_p park_n vss rppd w=1u l=7.7u m=1 b=0     ; 2 kohm, 0.08 vdd between the pair
xpark_bottom park_n vss vss rppd w=1u l=61.5u m=1 b=0     ; 16 kohm
xpark_cap_p park_p vss cap_cmim w=10u l=10u m=1     ; 150 fF against kickback, as on a DAC output
xpark_cap_n park_n vss cap_cmim w=10u l=10u m=1
.ends bank_odd
