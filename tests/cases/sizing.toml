# A sizing record for the layout and netlist cases, written by `diode-mirror-sizer size`
# from the five-corner fits and kept here as it was written.

[operating_point]
corner = "tt"
overrides = []
i1 = 8.000000e-4
i2a = 1.960537e-5
n = 8.000000e0
n_eq9 = 8.259082e0
n_eq19 = 8.119816e0
n_eq7_summed_drain = 4.129541e0
rho = 2.024029e-1
m1_density_a_per_m = 2.000000e1
m1a_density_a_per_m = 1.960537e0
i_m3a = 2.509101e-4
i_sw = 5.490899e-4
v_a = 2.880000e-1
v_c = 9.225813e-1
n_offset = 7.999367e0
n_first_pass = 8.000000e0
refined = true

[[device]]
name = "M1"
model = "sky130_fd_pr__nfet_01v8"
fingers = 20
w = 2
l = 0.15
vgs = 8.610269e-1
vds = 2.880000e-1
id = 8.000000e-4

[[device]]
name = "M2"
model = "sky130_fd_pr__nfet_01v8"
fingers = 20
w = 2
l = 0.15
vgs = 8.610269e-1
vds = 2.880000e-1
id = 8.000000e-4

[[device]]
name = "M1a"
model = "sky130_fd_pr__nfet_01v8"
fingers = 10
w = 1
l = 0.15
vgs = 6.798722e-1
vds = 9.225813e-1
id = 1.960537e-5

[[device]]
name = "M2a"
model = "sky130_fd_pr__nfet_01v8"
fingers = 10
w = 1
l = 0.15
vgs = 6.798722e-1
vds = 9.225813e-1
id = 1.960537e-5

[[device]]
name = "M3a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.774187e-1
vds = 1.512000e0
id = 2.509101e-4

[[device]]
name = "M4a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.774187e-1
vds = 1.512000e0
id = 2.509101e-4

[[device]]
name = "M5a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.774187e-1
vds = 8.774180e-1
id = 1.960537e-5

[[device]]
name = "M6a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.774187e-1
vds = 8.774180e-1
id = 1.960537e-5

[[device]]
name = "M3"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.392678e-1
vds = 8.095688e-1
id = 2.745449e-4

[[device]]
name = "M4"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.392678e-1
vds = 8.095688e-1
id = 2.745449e-4

[[device]]
name = "M5"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.392678e-1
vds = 8.095688e-1
id = 2.745449e-4

[[device]]
name = "M6"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.392678e-1
vds = 8.095688e-1
id = 2.745449e-4

[load]
rl_series = 3
rl_parallel = 7
rl_unit_ohm = 2.999737e3
rl_cold_ohm = 1.506670e3
cl_units = 17
cl_unit_f = 2.060450e-13

[miller]
cn_units = 1
cn_unit_f = 2.060450e-13
k_re = 1.107386e0
k_im = 4.415765e-2
cp2_f = 2.317739e-14
cancelled_share = 9.546501e-1
pz_difference = 2.307924e-15

[[stability]]
corner = "tt"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.384240e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.911588e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.478657e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.382161e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.603941e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.109354e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.709973e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.054468e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.123187e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -8.325775e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.197363e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -7.872565e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.431918e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.025982e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.529487e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.708798e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.325465e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.527686e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.414522e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.025760e7
pole_im_hz = 0.000000e0

[bias]
kept = "mirrored IREF"
constant_gm_started = true
replica_fingers = 1
main_source_fingers = 6
auxiliary_source_fingers = 2
auxiliary_replica_fingers = 10
switch_source_fingers = 4
iref = 1.000000e-5
main_replica_w = 2.070000e0
auxiliary_replica_w = 1.265000e0
switch_replica_w = 1.750000e0
network_supply = 1.300000e-4
spread_side = 1.179967e-1
spread_pair = 2.331970e-1
spread_shared = 1.151833e-1
spread_own = 2.561339e-2
gm_over_id_mb1 = 1.281225e1
gm_over_id_mp1 = 7.250987e0
gm_over_id_m1 = 1.021994e1
mirrored_gain_margin_db = 3.338413e0
mirrored_supply_margin = 5.932054e-4
constant_gm_gain_margin_db = 5.884176e0
constant_gm_supply_margin = -1.470490e-3
constant_gm_supply = 3.051134e-5

[[bias_rc]]
name = "M1 gate"
coupling_units = 6
resistor_units = 4
capacitance_f = 1.299557e-12
resistance_ohm = 1.406226e4
time_constant_s = 1.827470e-8
divider_db = -4.336402e-1

[[bias_rc]]
name = "M1a gate"
coupling_units = 2
resistor_units = 13
capacitance_f = 4.259763e-13
resistance_ohm = 4.570233e4
time_constant_s = 1.946811e-8
divider_db = -2.878678e-1

[[bias_rc]]
name = "LO gate"
coupling_units = 3
resistor_units = 8
capacitance_f = 6.481211e-13
resistance_ohm = 2.812451e4
time_constant_s = 1.822809e-8
divider_db = -4.114559e-1

[[bias_rc]]
name = "MR1 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 2.604112e-12
resistance_ohm = 1.759920e3
time_constant_s = 4.583028e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MR2 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 8.629467e-13
resistance_ohm = 2.658450e3
time_constant_s = 2.294101e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MRS gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 1.298741e-12
resistance_ohm = 2.206743e3
time_constant_s = 2.865988e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MB0 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 2.664000e-13
resistance_ohm = 7.805031e3
time_constant_s = 2.079260e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MP0 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 4.329000e-13
resistance_ohm = 1.379123e4
time_constant_s = 5.970222e-9
divider_db = 0.000000e0

[[bias_study]]
scheme = "mirrored IREF"
corner = "tt"
i1 = 7.999396e-4
i2a = 1.958135e-5
idd = 1.769042e-3
gain_db = 1.915856e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "ff_cold"
i1 = 7.177844e-4
i2a = 2.254965e-5
idd = 1.610668e-3
gain_db = 2.198418e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "ss_hot"
i1 = 8.702309e-4
i2a = 1.816642e-5
idd = 1.906795e-3
gain_db = 1.533841e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "sf"
i1 = 8.216065e-4
i2a = 1.937938e-5
idd = 1.811972e-3
gain_db = 1.919629e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "fs"
i1 = 7.791109e-4
i2a = 1.972281e-5
idd = 1.727667e-3
gain_db = 1.910137e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "tt"
i1 = 7.970562e-4
i2a = 1.952483e-5
idd = 1.793232e-3
gain_db = 1.914191e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "ff_cold"
i1 = 4.125082e-4
i2a = 1.456055e-5
idd = 9.512995e-4
gain_db = 1.917099e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "ss_hot"
i1 = 1.786726e-3
i2a = 3.343323e-5
idd = 3.970490e-3
gain_db = 1.788418e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "sf"
i1 = 8.218948e-4
i2a = 1.938484e-5
idd = 1.843184e-3
gain_db = 1.919790e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "fs"
i1 = 7.736562e-4
i2a = 1.961272e-5
idd = 1.746152e-3
gain_db = 1.906887e1

[[headroom]]
device = "M1"
corner = "ss_hot"
vdd = 1.62
vds = 2.880000e-1
saturation = 2.374658e-1

[[headroom]]
device = "M1a"
corner = "sf"
vdd = 1.62
vds = 6.554114e-1
saturation = 1.118143e-1

[[headroom]]
device = "M3a"
corner = "ss_hot"
vdd = 1.62
vds = 1.332000e0
saturation = 3.791791e-1

[[headroom]]
device = "M3"
corner = "ss_hot"
vdd = 1.62
vds = 4.413679e-1
saturation = 3.851872e-1

[[corner]]
name = "tt"
vdd = 1.8
temp = 27
i_sw = 5.490899e-4
idd = 1.769042e-3
gm_total = 1.114777e-2
n_signal = 8.329067e0
gain_db = 1.916057e1
node_a_division_db = -1.271121e0
iip3_dbm = 1.003990e1
bw_hz = 3.551803e7
rl_ohm = 1.279264e3
n_eq19 = 8.119816e0
im2_suppression_db = -3.662062e1
gain_half_rl_db = 1.313997e1
n_error_two_m3a_fingers_dropped = -1.379115e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.720799e1
gm_2g4 = 8.684534e-3
gain_2g4_db = 1.699174e1
gain_2g4_without_cn_db = 1.581986e1
k_re = 1.107386e0
k_im = 4.415765e-2
cp2_f = 2.317739e-14
cancelled_share = 9.546501e-1
n_offset = 7.999367e0
im2_suppression_offset_db = -2.965208e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.170740e0
gamma = 1.836958e0
noise_eq23 = 1.572746e1
noise_eq24 = 7.674630e1
bias_i1 = 7.999396e-4
bias_i2a = 1.958135e-5
bias_gain_db = 1.915856e1
idd_spread = 2.235401e-3
gain_spread_db = 1.789207e1
vgs_m1 = 8.610269e-1
vgs_m1a = 6.798722e-1
v_out = 1.097569e0
gm2_m1 = 2.271603e-2
im2_m1_held = 2.286447e-2

[[corner]]
name = "ff_cold"
vdd = 1.98
temp = -40
i_sw = 4.671520e-4
idd = 1.610668e-3
gm_total = 1.339678e-2
n_signal = 8.886403e0
gain_db = 2.216689e1
node_a_division_db = -1.476915e0
iip3_dbm = 7.371828e0
bw_hz = 3.019572e7
rl_ohm = 1.504748e3
n_eq19 = 8.092640e0
im2_suppression_db = -3.882584e1
gain_half_rl_db = 1.614629e1
n_error_two_m3a_fingers_dropped = -1.350165e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.739226e1
gm_2g4 = 1.017703e-2
gain_2g4_db = 1.977930e1
gain_2g4_without_cn_db = 1.865185e1
k_re = 1.104856e0
k_im = 4.605932e-2
cp2_f = 2.329632e-14
cancelled_share = 9.274006e-1
n_offset = 7.646454e0
im2_suppression_offset_db = -2.511176e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.125340e0
gamma = 1.788305e0
noise_eq23 = 1.306495e1
noise_eq24 = 6.393711e1
bias_i1 = 7.177844e-4
bias_i2a = 2.254965e-5
bias_gain_db = 2.198418e1
idd_spread = 2.029131e-3
gain_spread_db = 2.070846e1
vgs_m1 = 8.513482e-1
vgs_m1a = 6.774714e-1
v_out = 1.277054e0
gm2_m1 = 3.300934e-2
im2_m1_held = 3.365244e-2

[[corner]]
name = "ss_hot"
vdd = 1.62
temp = 125
i_sw = 5.911261e-4
idd = 1.906795e-3
gm_total = 9.065501e-3
n_signal = 7.870100e0
gain_db = 1.518212e1
node_a_division_db = -1.271551e0
iip3_dbm = 1.279913e1
bw_hz = 4.566413e7
rl_ohm = 9.950248e2
n_eq19 = 7.367942e0
im2_suppression_db = -2.133178e1
gain_half_rl_db = 9.161517e0
n_error_two_m3a_fingers_dropped = -4.993819e-2
im2_suppression_two_m3a_fingers_dropped_db = -2.603134e1
gm_2g4 = 7.009420e-3
gain_2g4_db = 1.294792e1
gain_2g4_without_cn_db = 1.174965e1
k_re = 1.108143e0
k_im = 4.401034e-2
cp2_f = 2.294810e-14
cancelled_share = 9.709876e-1
n_offset = 7.533815e0
im2_suppression_offset_db = -2.249064e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.194370e0
gamma = 1.920441e0
noise_eq23 = 1.995170e1
noise_eq24 = 9.681904e1
bias_i1 = 8.702309e-4
bias_i2a = 1.816642e-5
bias_gain_db = 1.533841e1
idd_spread = 2.414133e-3
gain_spread_db = 1.414546e1
vgs_m1 = 8.621166e-1
vgs_m1a = 6.610529e-1
v_out = 1.031815e0
gm2_m1 = 1.425866e-2
im2_m1_held = 1.403351e-2

[[corner]]
name = "sf"
vdd = 1.8
temp = 27
i_sw = 5.584884e-4
idd = 1.811972e-3
gm_total = 1.109465e-2
n_signal = 8.131139e0
gain_db = 1.911908e1
node_a_division_db = -1.265554e0
iip3_dbm = 1.021374e1
bw_hz = 3.551803e7
rl_ohm = 1.279264e3
n_eq19 = 8.465222e0
im2_suppression_db = -2.519956e1
gain_half_rl_db = 1.309848e1
n_error_two_m3a_fingers_dropped = -1.730873e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.523470e1
gm_2g4 = 8.723615e-3
gain_2g4_db = 1.703074e1
gain_2g4_without_cn_db = 1.588599e1
k_re = 1.106906e0
k_im = 4.266311e-2
cp2_f = 2.282615e-14
cancelled_share = 9.650109e-1
n_offset = 8.370463e0
im2_suppression_offset_db = -2.542225e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.123060e0
gamma = 1.835309e0
noise_eq23 = 1.565166e1
noise_eq24 = 7.637904e1
bias_i1 = 8.216065e-4
bias_i2a = 1.937938e-5
bias_gain_db = 1.919629e1
idd_spread = 2.290962e-3
gain_spread_db = 1.791867e1
vgs_m1 = 8.110730e-1
vgs_m1a = 6.199396e-1
v_out = 1.085546e0
gm2_m1 = 2.300344e-2
im2_m1_held = 2.397025e-2

[[corner]]
name = "fs"
vdd = 1.8
temp = 27
i_sw = 5.414304e-4
idd = 1.727667e-3
gm_total = 1.117715e-2
n_signal = 8.481802e0
gain_db = 1.918343e1
node_a_division_db = -1.274482e0
iip3_dbm = 9.895435e0
bw_hz = 3.551803e7
rl_ohm = 1.279264e3
n_eq19 = 7.794049e0
im2_suppression_db = -3.156000e1
gain_half_rl_db = 1.316283e1
n_error_two_m3a_fingers_dropped = -1.018789e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.983831e1
gm_2g4 = 8.619714e-3
gain_2g4_db = 1.692667e1
gain_2g4_without_cn_db = 1.574096e1
k_re = 1.107711e0
k_im = 4.625773e-2
cp2_f = 2.348887e-14
cancelled_share = 9.448464e-1
n_offset = 7.670830e0
im2_suppression_offset_db = -2.503239e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.219040e0
gamma = 1.839300e0
noise_eq23 = 1.582160e1
noise_eq24 = 7.720271e1
bias_i1 = 7.791109e-4
bias_i2a = 1.972281e-5
bias_gain_db = 1.910137e1
idd_spread = 2.181883e-3
gain_spread_db = 1.784454e1
vgs_m1 = 9.111958e-1
vgs_m1a = 7.403821e-1
v_out = 1.107367e0
gm2_m1 = 2.238457e-2
im2_m1_held = 2.151450e-2

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.695569e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.397331e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.054136e1

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 8.793218e0

[[n_prediction]]
corner = "ff_cold"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.809094e1

[[n_prediction]]
corner = "ff_cold"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.161748e1

[[n_prediction]]
corner = "ff_cold"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 9.645204e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.562424e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_dc"
m3a_fingers = 7.684003e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "low_offset"
m3a_fingers = 1.865117e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 8.091150e0

[[n_prediction]]
corner = "ss_hot"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 6.739635e0

[[n_prediction]]
corner = "sf"
stage = "tile"
form = "low_offset"
m3a_fingers = 3.065144e1

[[n_prediction]]
corner = "sf"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.234162e1

[[n_prediction]]
corner = "sf"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 1.161347e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.592128e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.148829e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "low_offset"
m3a_fingers = 1.905662e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 8.751167e0

[[n_prediction]]
corner = "fs"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 6.680860e0
