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
* Matches the even bank's clock and input load. It shares the middle threshold and sits at mid trim.
xs3 inp inn thp1 thn1 ck outp3 outn3 vdd vss vss vss vss vss vdd vss strongarm
xl3 outn3 outp3 q3 qb3 vdd vss sr_latch
.ends bank_odd
