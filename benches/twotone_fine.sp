two-tone bench, convergence run
* TONES
* 2.402 and 2.406 GHz at -30 dBm each, as in the two-tone bench
Vrfp1 RFP rfp_2 sin(0 5m 2.402g)
Vrfp2 rfp_2 0 sin(0 5m 2.406g)
Vrfn1 RFN rfn_2 sin(0 -5m 2.402g)
Vrfn2 rfn_2 0 sin(0 -5m 2.406g)
.include drive.inc

* RUN
* Half the largest step and tighter tolerances, on the same sample grid. With
* the truncation error judged, these tolerances reject tens of thousands of
* points and the reading moves by over a dB with the step, so trtol holds the
* step fixed.
.options reltol=1e-6 vntol=1e-9 chgtol=1e-18 trtol=1e7
.control
save v(outp) v(outn) i(vdd)
tran 26.041666666667p 600n 100n 6.5104166666667p
linearize v(outp) v(outn) i(vdd)
compose tones values 2e6 4e6 6e6 10e6
.endc
.include tones.inc
.include twotone.inc
.end
