conversion-gain bench
* TONES
* 2.402, 2.420 and 2.436 GHz at -40 dBm each, 3.162 mV differential peak
Vrfp1 RFP rfp_2 sin(0 1.58114m 2.402g)
Vrfp2 rfp_2 rfp_3 sin(0 1.58114m 2.420g)
Vrfp3 rfp_3 0 sin(0 1.58114m 2.436g)
Vrfn1 RFN rfn_2 sin(0 -1.58114m 2.402g)
Vrfn2 rfn_2 rfn_3 sin(0 -1.58114m 2.420g)
Vrfn3 rfn_3 0 sin(0 -1.58114m 2.436g)
.include drive.inc

* RUN
.options reltol=1e-4
.control
save v(outp) v(outn) i(vdd)
tran 26.041666666667p 600n 100n 13.020833333333p
linearize v(outp) v(outn) i(vdd)
compose tones values 2e6 20e6 36e6
.endc
.include tones.inc

* FIGURES
* The -3 dB frequency comes from a least-squares line through 1/G^2 against f^2,
* which a single pole makes straight.
.control
let input = 3.16228e-3
let gains = vector(3)
let index = 0
while index < 3
  let gains[index] = tone(output, window, tones[index]) / input
  let index = index + 1
end
let x = tones^2
let y = 1 / gains^2
let slope = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x))^2)
let intercept = mean(y) - slope * mean(x)
if slope <= 0
  echo "error: the gain does not fall from 2 to 36 MHz"
end

let gain_db = db(gains[0])
let bw_mhz = sqrt(intercept / slope) / 1e6
let idd_ma = mean(supply) * 1e3
let gain_20_db = db(gains[1])
let gain_36_db = db(gains[2])
print gain_db bw_mhz idd_ma gain_20_db gain_36_db
.endc
.end
