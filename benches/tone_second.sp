two-tone bench, second tone alone
* TONE
* 2.406 GHz alone at -30 dBm, 10 mV differential peak
Vrfp RFP 0 sin(0 5m 2.406g)
Vrfn RFN 0 sin(0 -5m 2.406g)
.include drive.inc

* RUN
.options reltol=1e-5 trtol=70
.control
save v(outp) v(outn) i(vdd)
tran 26.041666666667p 600n 100n 13.020833333333p
linearize v(outp) v(outn) i(vdd)
compose tones values 6e6 4e6
.endc
.include tones.inc

* FIGURES
* The 4 MHz bin of the two-tone bench, with this tone alone
.control
let bin4_uv = tone(output, window, 4e6) * 1e6
let tone_mv = tone(output, window, 6e6) * 1e3
print bin4_uv tone_mv
.endc
.end
