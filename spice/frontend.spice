* fuspam front end

.subckt frontend padp padn outp outn ibias cal vdd vss
xtermination padp padn vdd vss termination
xctle padp padn outp outn ibias cal vdd vss ctle
.ends frontend
