* RF HELD AT ITS DC
Vrfp RFP 0 0
Vrfn RFN 0 0
.include drive.inc

* KICK AT NODE C
* 100 uA for 26 ps with 13 ps edges, 3.9 fC, lifts node C by about 25 mV at tt,
* small beside the diode's overdrive. It falls mid-window, where the Hann scan
* weighs most. The sized loop's poles lie 81 to 170 MHz out on the negative real
* axis, so its response falls to the record's noise within about 50 ns, long
* before the window ends, while a loop with little damping rings on for the
* rest of it.
Ikick 0 xdut.c pulse(0 100u 350n 13.020833333333p 13.020833333333p 26.041666666667p 1)
