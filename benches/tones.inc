* SINGLE-BIN DFT OVER THE RECORD
* The bench linearizes the record and composes the tones it reads. linearize
* gives 19,201 points over the 500 ns record, and the last one repeats the
* first, so it is dropped. A tone is 2 |mean(v exp(-j 2 pi f t))|.
.control
let points = length(time)
if points <> 19201
  echo "error: the record holds $&points points where 19201 were expected"
end
let window = time[0,19199] - time[0]
let output = v(outp)[0,19199] - v(outn)[0,19199]
let supply = -i(vdd)[0,19199]

let count = length(tones)
let index = 0
while index < count
  let frequency = tones[index]
  let cycles = frequency * 500e-9
  if abs(cycles - floor(cycles + 0.5)) > 1e-6
    echo "error: a tone at $&frequency Hz is off the 2 MHz grid"
  end
  let index = index + 1
end

define tone(wave, clock, freq) 2*sqrt(mean(wave*cos(2*pi*freq*clock))^2 + mean(wave*sin(2*pi*freq*clock))^2)
.endc
