* SUPPLY, REFERENCE AND LO
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref 0 IREF dc 10u
Vlop LOP 0 sin(0 0.6 2.4g)
Vlon LON 0 sin(0 -0.6 2.4g)

Xdut VDD VSS RFP RFN LOP LON IREF OUTP OUTN mixer
