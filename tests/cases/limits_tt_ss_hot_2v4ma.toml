# limits_tt_ss_hot.toml with the supply limit at 2.4 mA, where the replica needs more
# than one finger. tests/sizing.rs checks that it still follows the signoff limits.
kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

# BINDING ROWS
[[spec]]
name = "gain"
figure = "conv.gain_db"
min = 12
unit = "dB"
about = "voltage conversion gain, differential, at 2 MHz baseband"
cell = "mixer"

[[spec]]
name = "iip2"
figure = "twotone.iip2_dbm"
min = 50
unit = "dBm"
about = "IIP2 from 2.402 and 2.406 GHz tones with LO at 2.4 GHz, worst mismatch sample at every corner"
cell = "mixer"
samples = 20
corners = ["tt", "ff_cold", "ss_hot", "sf", "fs"]

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = -5
unit = "dBm"
about = "IIP3 from the same two-tone test"
cell = "mixer"

[[spec]]
name = "supply_current"
figure = "conv.idd_ma"
max = 2.4
unit = "mA"
about = "mean supply current with LO and RF applied"
cell = "mixer"

[[spec]]
name = "bandwidth"
figure = "conv.bw_mhz"
min = 20
unit = "MHz"
about = "baseband -3 dB bandwidth of the conversion gain"
cell = "mixer"

[[spec]]
name = "area"
figure = "mixer.area_um2"
max = 40000
unit = "um2"
about = "layout area of the whole tile, 0.04 mm2"

# STRETCH ROWS
[[spec]]
name = "iip2_over_conventional"
figure = "twotone_ref.iip2_gain_db"
min = 15
unit = "dB"
about = "IIP2 gain over the conventional tile at equal current, held for every sample, which is stricter than the median"
cell = "mixer"
samples = 20
stretch = true

[[spec]]
name = "noise_figure"
figure = "noise.nf_dsb_db"
max = 16
unit = "dB"
about = "DSB noise figure at 10 MHz baseband, from trnoise sources sized by .noise"
cell = "mixer"
stretch = true
