two-tone bench
* TONES
* 2.402 and 2.406 GHz at -30 dBm each, 10 mV differential peak
Vrfp1 RFP rfp_2 sin(0 5m 2.402g)
Vrfp2 rfp_2 0 sin(0 5m 2.406g)
Vrfn1 RFN rfn_2 sin(0 -5m 2.402g)
Vrfn2 rfn_2 0 sin(0 -5m 2.406g)
.include drive.inc

* RUN
* Samples fall every sixteenth of the LO period and steps every thirty-second.
* A rejected time point changes the pattern of steps and scatters the IM2 by
* a dB, so trtol is raised until none is rejected. After 100 ns, five of the
* slowest bias RCs, the run records exactly 500 ns.
.options reltol=1e-5 trtol=70
.control
save v(outp) v(outn) i(vdd)
tran 26.041666666667p 600n 100n 13.020833333333p
linearize v(outp) v(outn) i(vdd)
compose tones values 2e6 4e6 6e6 10e6
.endc
.include tones.inc
.include twotone.inc
.end
