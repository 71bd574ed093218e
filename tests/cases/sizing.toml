# A sizing record for the layout and netlist cases, written by `diode-mirror-sizer size`
# from the five-corner fits and kept here as it was written.

# Written by `diode-mirror-sizer size` from the fits in build/characterisation and
# the limits in signoff/mixer.limits.toml. Currents in A, voltages in V, widths in um.

[operating_point]
corner = "tt"
overrides = []
i1 = 8.000000e-4
i2a = 1.941549e-5
n = 8.000000e0
n_eq9 = 8.308323e0
n_eq19 = 8.158578e0
n_eq7_summed_drain = 4.154162e0
rho = 2.016377e-1
m1_density_a_per_m = 2.000000e1
m1a_density_a_per_m = 1.941549e0
i_m3a = 2.491652e-4
i_sw = 5.508348e-4
v_a = 2.880000e-1
v_c = 9.238203e-1
n_offset = 8.000030e0
n_first_pass = 8.000000e0
n_second_pass = 8.000000e0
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
vgs = 6.792838e-1
vds = 9.238203e-1
id = 1.941549e-5

[[device]]
name = "M2a"
model = "sky130_fd_pr__nfet_01v8"
fingers = 10
w = 1
l = 0.15
vgs = 6.792838e-1
vds = 9.238203e-1
id = 1.941549e-5

[[device]]
name = "M3a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.761797e-1
vds = 1.512000e0
id = 2.491652e-4

[[device]]
name = "M4a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.761797e-1
vds = 1.512000e0
id = 2.491652e-4

[[device]]
name = "M5a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.761797e-1
vds = 8.761789e-1
id = 1.941549e-5

[[device]]
name = "M6a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.761797e-1
vds = 8.761789e-1
id = 1.941549e-5

[[device]]
name = "M3"
model = "sky130_fd_pr__nfet_01v8"
fingers = 8
w = 2
l = 0.15
vgs = 8.128794e-1
vds = 8.073366e-1
id = 2.754174e-4

[[device]]
name = "M4"
model = "sky130_fd_pr__nfet_01v8"
fingers = 8
w = 2
l = 0.15
vgs = 8.128794e-1
vds = 8.073366e-1
id = 2.754174e-4

[[device]]
name = "M5"
model = "sky130_fd_pr__nfet_01v8"
fingers = 8
w = 2
l = 0.15
vgs = 8.128794e-1
vds = 8.073366e-1
id = 2.754174e-4

[[device]]
name = "M6"
model = "sky130_fd_pr__nfet_01v8"
fingers = 8
w = 2
l = 0.15
vgs = 8.128794e-1
vds = 8.073366e-1
id = 2.754174e-4

[load]
rl_series = 3
rl_parallel = 7
rl_unit_ohm = 2.999737e3
rl_cold_ohm = 1.506670e3
cl_units = 17
cl_unit_f = 2.060450e-13

[miller]
cn_units = 0
cn_unit_f = 2.060450e-13
k_re = 5.645934e-1
k_im = 9.563643e-1
cp2_f = 2.317397e-14
cancelled_share = 0.000000e0
pz_difference = 4.733708e-16

[[stability]]
corner = "tt"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.155314e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.155314e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.154902e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.154902e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.309772e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.309772e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.310238e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.310238e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -9.627894e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.627894e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -9.619223e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.619223e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.212541e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.212541e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.212051e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.212051e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.095042e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.095042e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.094703e9
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.094703e9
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
auxiliary_replica_w = 1.280000e0
switch_replica_w = 2.325000e0
network_supply = 1.300000e-4
spread_side = 1.179967e-1
spread_pair = 2.331970e-1
spread_shared = 1.151833e-1
spread_own = 2.561339e-2
gm_over_id_mb1 = 1.281225e1
gm_over_id_mp1 = 7.250987e0
gm_over_id_m1 = 1.021994e1
mirrored_gain_margin_db = 3.324109e0
mirrored_supply_margin = 5.935682e-4
constant_gm_gain_margin_db = 5.868531e0
constant_gm_supply_margin = -1.469831e-3
constant_gm_supply = 3.051134e-5

[[bias_rc]]
name = "M1 gate"
coupling_units = 11
resistor_units = 2
capacitance_f = 2.326936e-12
resistance_ohm = 7.031128e3
time_constant_s = 1.636099e-8
divider_db = -2.285950e-1

[[bias_rc]]
name = "M1a gate"
coupling_units = 3
resistor_units = 9
capacitance_f = 6.313927e-13
resistance_ohm = 3.164007e4
time_constant_s = 1.997731e-8
divider_db = -1.843239e-1

[[bias_rc]]
name = "LO gate"
coupling_units = 7
resistor_units = 3
capacitance_f = 1.482296e-12
resistance_ohm = 1.054669e4
time_constant_s = 1.563332e-8
divider_db = -2.374987e-1

[[bias_rc]]
name = "MR1 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 4.658871e-12
resistance_ohm = 1.759920e3
time_constant_s = 8.199239e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MR2 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 1.273774e-12
resistance_ohm = 2.658450e3
time_constant_s = 3.386264e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MRS gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 2.967092e-12
resistance_ohm = 2.209093e3
time_constant_s = 6.554582e-9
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
i2a = 1.938616e-5
idd = 1.768652e-3
gain_db = 1.914431e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "ff_cold"
i1 = 7.177844e-4
i2a = 2.232450e-5
idd = 1.610218e-3
gain_db = 2.196875e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "ss_hot"
i1 = 8.702309e-4
i2a = 1.798499e-5
idd = 1.906432e-3
gain_db = 1.532411e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "sf"
i1 = 8.216065e-4
i2a = 1.918738e-5
idd = 1.811588e-3
gain_db = 1.918266e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "fs"
i1 = 7.791109e-4
i2a = 1.952528e-5
idd = 1.727272e-3
gain_db = 1.908655e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "tt"
i1 = 7.970562e-4
i2a = 1.933018e-5
idd = 1.792843e-3
gain_db = 1.912766e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "ff_cold"
i1 = 4.125082e-4
i2a = 1.441215e-5
idd = 9.510027e-4
gain_db = 1.915445e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "ss_hot"
i1 = 1.786726e-3
i2a = 3.310401e-5
idd = 3.969831e-3
gain_db = 1.786853e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "sf"
i1 = 8.218948e-4
i2a = 1.919279e-5
idd = 1.842800e-3
gain_db = 1.918427e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "fs"
i1 = 7.736562e-4
i2a = 1.941625e-5
idd = 1.745759e-3
gain_db = 1.905404e1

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
vds = 6.566134e-1
saturation = 1.116415e-1

[[headroom]]
device = "M3a"
corner = "ss_hot"
vdd = 1.62
vds = 1.332000e0
saturation = 3.778663e-1

[[headroom]]
device = "M3"
corner = "ss_hot"
vdd = 1.62
vds = 4.388781e-1
saturation = 3.187454e-1

[[corner]]
name = "tt"
vdd = 1.8
temp = 27
i_sw = 5.508348e-4
idd = 1.768652e-3
gm_total = 1.113000e-2
n_signal = 8.347125e0
gain_db = 1.914671e1
node_a_division_db = -1.140113e0
iip3_dbm = 1.003388e1
bw_hz = 3.551803e7
rl_ohm = 1.279264e3
n_eq19 = 8.158578e0
im2_suppression_db = -3.422745e1
gain_half_rl_db = 1.312611e1
n_error_two_m3a_fingers_dropped = -1.420073e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.695379e1
gm_2g4 = 7.683358e-3
gain_2g4_db = 1.592783e1
gain_2g4_without_cn_db = 1.592783e1
k_re = 5.645934e-1
k_im = 9.563643e-1
cp2_f = 2.317397e-14
cancelled_share = -0.000000e0
n_offset = 8.000030e0
im2_suppression_offset_db = -4.990922e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.144440e0
gamma = 1.836958e0
noise_eq23 = 1.572746e1
noise_eq24 = 7.674630e1
bias_i1 = 7.999396e-4
bias_i2a = 1.938616e-5
bias_gain_db = 1.914431e1
idd_spread = 2.235010e-3
gain_spread_db = 1.787558e1
vgs_m1 = 8.610269e-1
vgs_m1a = 6.792838e-1
v_out = 1.095337e0
gm2_m1 = 2.271603e-2
im2_m1_held = 2.286447e-2

[[corner]]
name = "ff_cold"
vdd = 1.98
temp = -40
i_sw = 4.689918e-4
idd = 1.610218e-3
gm_total = 1.337598e-2
n_signal = 8.910545e0
gain_db = 2.215339e1
node_a_division_db = -1.339778e0
iip3_dbm = 7.361733e0
bw_hz = 3.019572e7
rl_ohm = 1.504748e3
n_eq19 = 8.128928e0
im2_suppression_db = -3.599374e1
gain_half_rl_db = 1.613279e1
n_error_two_m3a_fingers_dropped = -1.388778e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.714734e1
gm_2g4 = 9.053825e-3
gain_2g4_db = 1.876352e1
gain_2g4_without_cn_db = 1.876352e1
k_re = 6.213192e-1
k_im = 8.577807e-1
cp2_f = 2.329512e-14
cancelled_share = -0.000000e0
n_offset = 7.613170e0
im2_suppression_offset_db = -2.565870e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.104940e0
gamma = 1.788305e0
noise_eq23 = 1.306495e1
noise_eq24 = 6.393711e1
bias_i1 = 7.177844e-4
bias_i2a = 2.232450e-5
bias_gain_db = 2.196875e1
idd_spread = 2.028681e-3
gain_spread_db = 2.069059e1
vgs_m1 = 8.513482e-1
vgs_m1a = 6.769868e-1
v_out = 1.274286e0
gm2_m1 = 3.300934e-2
im2_m1_held = 3.365244e-2

[[corner]]
name = "ss_hot"
vdd = 1.62
temp = 125
i_sw = 5.927786e-4
idd = 1.906432e-3
gm_total = 9.049993e-3
n_signal = 7.882917e0
gain_db = 1.516725e1
node_a_division_db = -1.130594e0
iip3_dbm = 1.280132e1
bw_hz = 4.566413e7
rl_ohm = 9.950248e2
n_eq19 = 7.407150e0
im2_suppression_db = -2.193412e1
gain_half_rl_db = 9.146646e0
n_error_two_m3a_fingers_dropped = -5.496711e-2
im2_suppression_two_m3a_fingers_dropped_db = -2.519794e1
gm_2g4 = 6.190760e-3
gain_2g4_db = 1.186916e1
gain_2g4_without_cn_db = 1.186916e1
k_re = 4.850044e-1
k_im = 1.065895e0
cp2_f = 2.294200e-14
cancelled_share = -0.000000e0
n_offset = 7.581024e0
im2_suppression_offset_db = -2.517449e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.161650e0
gamma = 1.920441e0
noise_eq23 = 1.995170e1
noise_eq24 = 9.681904e1
bias_i1 = 8.702309e-4
bias_i2a = 1.798499e-5
bias_gain_db = 1.532411e1
idd_spread = 2.413770e-3
gain_spread_db = 1.412905e1
vgs_m1 = 8.621166e-1
vgs_m1a = 6.603409e-1
v_out = 1.030171e0
gm2_m1 = 1.425866e-2
im2_m1_held = 1.403351e-2

[[corner]]
name = "sf"
vdd = 1.8
temp = 27
i_sw = 5.601968e-4
idd = 1.811588e-3
gm_total = 1.107737e-2
n_signal = 8.148719e0
gain_db = 1.910554e1
node_a_division_db = -1.134530e0
iip3_dbm = 1.020913e1
bw_hz = 3.551803e7
rl_ohm = 1.279264e3
n_eq19 = 8.505630e0
im2_suppression_db = -2.451747e1
gain_half_rl_db = 1.308494e1
n_error_two_m3a_fingers_dropped = -1.770157e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.503976e1
gm_2g4 = 7.742265e-3
gain_2g4_db = 1.599417e1
gain_2g4_without_cn_db = 1.599417e1
k_re = 5.706496e-1
k_im = 9.444155e-1
cp2_f = 2.282244e-14
cancelled_share = -0.000000e0
n_offset = 8.374276e0
im2_suppression_offset_db = -2.693625e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.096650e0
gamma = 1.835309e0
noise_eq23 = 1.565166e1
noise_eq24 = 7.637904e1
bias_i1 = 8.216065e-4
bias_i2a = 1.918738e-5
bias_gain_db = 1.918266e1
idd_spread = 2.290578e-3
gain_spread_db = 1.790288e1
vgs_m1 = 8.110730e-1
vgs_m1a = 6.193462e-1
v_out = 1.083360e0
gm2_m1 = 2.300344e-2
im2_m1_held = 2.397025e-2

[[corner]]
name = "fs"
vdd = 1.8
temp = 27
i_sw = 5.432044e-4
idd = 1.727272e-3
gm_total = 1.115896e-2
n_signal = 8.500130e0
gain_db = 1.916929e1
node_a_division_db = -1.143444e0
iip3_dbm = 9.888548e0
bw_hz = 3.551803e7
rl_ohm = 1.279264e3
n_eq19 = 7.831268e0
im2_suppression_db = -3.333270e1
gain_half_rl_db = 1.314869e1
n_error_two_m3a_fingers_dropped = -1.061473e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.948182e1
gm_2g4 = 7.613993e-3
gain_2g4_db = 1.584906e1
gain_2g4_without_cn_db = 1.584906e1
k_re = 5.528150e-1
k_im = 9.662542e-1
cp2_f = 2.348572e-14
cancelled_share = -0.000000e0
n_offset = 7.673355e0
im2_suppression_offset_db = -2.733972e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.192820e0
gamma = 1.839300e0
noise_eq23 = 1.582160e1
noise_eq24 = 7.720271e1
bias_i1 = 7.791109e-4
bias_i2a = 1.952528e-5
bias_gain_db = 1.908655e1
idd_spread = 2.181488e-3
gain_spread_db = 1.782741e1
vgs_m1 = 9.111958e-1
vgs_m1a = 7.397974e-1
v_out = 1.105098e0
gm2_m1 = 2.238457e-2
im2_m1_held = 2.151450e-2

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.693554e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.501711e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.407047e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.324388e1

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 9.389275e0

[[n_prediction]]
corner = "ff_cold"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.816083e1

[[n_prediction]]
corner = "ff_cold"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.785283e1

[[n_prediction]]
corner = "ff_cold"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.821809e1

[[n_prediction]]
corner = "ff_cold"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.466172e1

[[n_prediction]]
corner = "ff_cold"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 1.025466e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.370196e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_dc"
m3a_fingers = 9.419798e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "low_offset"
m3a_fingers = 1.873096e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.032164e1

[[n_prediction]]
corner = "ss_hot"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 7.498624e0

[[n_prediction]]
corner = "sf"
stage = "tile"
form = "lo_on"
m3a_fingers = 2.108910e1

[[n_prediction]]
corner = "sf"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.854794e1

[[n_prediction]]
corner = "sf"
stage = "tile"
form = "low_offset"
m3a_fingers = 3.079353e1

[[n_prediction]]
corner = "sf"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.836633e1

[[n_prediction]]
corner = "sf"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 1.228619e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.371047e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.207584e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "low_offset"
m3a_fingers = 1.911584e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 9.335699e0

[[n_prediction]]
corner = "fs"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 7.225152e0
