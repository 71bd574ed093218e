# A sizing record for tests/sizing.rs, kept as the sizer wrote it with
# `diode-mirror-sizer size --limits tests/cases/limits_tt_ss_hot_2v4ma.toml
# --sweeps build/characterisation --output tests/cases/sizing_2v4ma.toml`.
# Currents in A, voltages in V, widths in um.

[operating_point]
corner = "tt"
overrides = []
i1 = 8.000000e-4
i2a = 1.960860e-5
n = 8.000000e0
n_eq9 = 8.258250e0
n_eq19 = 8.119161e0
n_eq7_summed_drain = 4.129125e0
rho = 2.024159e-1
m1_density_a_per_m = 2.000000e1
m1a_density_a_per_m = 1.960860e0
i_m3a = 2.509398e-4
i_sw = 5.490602e-4
v_a = 2.880000e-1
v_c = 9.225602e-1
n_offset = 7.999341e0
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
vgs = 6.798822e-1
vds = 9.225602e-1
id = 1.960860e-5

[[device]]
name = "M2a"
model = "sky130_fd_pr__nfet_01v8"
fingers = 10
w = 1
l = 0.15
vgs = 6.798822e-1
vds = 9.225602e-1
id = 1.960860e-5

[[device]]
name = "M3a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.774398e-1
vds = 1.512000e0
id = 2.509398e-4

[[device]]
name = "M4a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.774398e-1
vds = 1.512000e0
id = 2.509398e-4

[[device]]
name = "M5a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.774398e-1
vds = 8.774391e-1
id = 1.960860e-5

[[device]]
name = "M6a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.774398e-1
vds = 8.774391e-1
id = 1.960860e-5

[[device]]
name = "M3"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.467296e-1
vds = 6.796667e-1
id = 2.745301e-4

[[device]]
name = "M4"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.467296e-1
vds = 6.796667e-1
id = 2.745301e-4

[[device]]
name = "M5"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.467296e-1
vds = 6.796667e-1
id = 2.745301e-4

[[device]]
name = "M6"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.467296e-1
vds = 6.796667e-1
id = 2.745301e-4

[load]
rl_segments = 2
rl_length_um = 8.56
rl_ohm = 1.515924e3
rl_cold_ohm = 1.515924e3
rl_sigma = 4.639546e-3
cl_units = 16
cl_unit_f = 2.060450e-13

[miller]
cn_units = 1
cn_removed = false
cn_unit_f = 2.060450e-13
k_re = 1.107368e0
k_im = 4.370221e-2
cp2_f = 2.317744e-14
cancelled_share = 9.544877e-1
pz_difference = 2.322574e-15
k_simulated_re = 1.108405e0
k_simulated_im = 4.057940e-2
cc_check_units = 1
cc_check_k_re = 1.108405e0
cc_check_k_im = 4.057940e-2
cc_seen_f = -2.872963e-15
cc_expected_f = -2.872963e-15
cc_without_cn_f = 1.946325e-14
cn_units_refused = 2
refused_corner = "ss_hot"
refused_lo = "balanced"
refused_mode = "node C with K held"
refused_damping = -1.000000e0
refused_pole_re_hz = 3.524455e9
refused_pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.392313e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.862555e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.496360e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.297370e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.106450e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -8.446417e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.162172e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -8.075229e7
pole_im_hz = 0.000000e0

[bias]
kept = "mirrored IREF"
constant_gm_started = true
replica_fingers = 2
main_source_fingers = 12
auxiliary_source_fingers = 2
auxiliary_replica_fingers = 10
switch_source_fingers = 4
iref = 1.000000e-5
main_replica_w = 2.070000e0
auxiliary_replica_w = 1.265000e0
switch_replica_w = 1.750000e0
network_supply = 1.900000e-4
spread_side = 8.753318e-2
spread_pair = 1.712780e-1
spread_shared = 8.370192e-2
spread_own = 2.561339e-2
gm_over_id_mb1 = 1.281225e1
gm_over_id_mp1 = 7.250987e0
gm_over_id_m1 = 1.021994e1
mirrored_gain_margin_db = 4.872853e0
mirrored_supply_margin = 4.332054e-4
constant_gm_gain_margin_db = 7.418616e0
constant_gm_supply_margin = -1.693997e-3
constant_gm_supply = 3.051134e-5

[[bias_rc]]
name = "M1 gate"
coupling_units = 6
resistor_units = 5
capacitance_f = 1.299619e-12
resistance_ohm = 1.492475e4
time_constant_s = 1.939649e-8
divider_db = -4.340545e-1

[[bias_rc]]
name = "M1a gate"
coupling_units = 2
resistor_units = 15
capacitance_f = 4.259900e-13
resistance_ohm = 4.477425e4
time_constant_s = 1.907338e-8
divider_db = -2.881463e-1

[[bias_rc]]
name = "LO gate"
coupling_units = 3
resistor_units = 10
capacitance_f = 6.481211e-13
resistance_ohm = 2.984950e4
time_constant_s = 1.934609e-8
divider_db = -4.114559e-1

[[bias_rc]]
name = "MR1 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 2.606735e-12
resistance_ohm = 8.799599e2
time_constant_s = 2.293822e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MR2 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 8.629741e-13
resistance_ohm = 2.658450e3
time_constant_s = 2.294174e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MRS gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 1.298741e-12
resistance_ohm = 2.206000e3
time_constant_s = 2.865023e-9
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
capacitance_f = 6.327000e-13
resistance_ohm = 1.379123e4
time_constant_s = 8.725709e-9
divider_db = 0.000000e0

[[bias_study]]
scheme = "mirrored IREF"
corner = "tt"
i1 = 7.999396e-4
i2a = 1.958135e-5
idd = 1.829042e-3
gain_db = 2.063290e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "ss_hot"
i1 = 8.702309e-4
i2a = 1.816642e-5
idd = 1.966795e-3
gain_db = 1.687285e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "tt"
i1 = 7.970562e-4
i2a = 1.952483e-5
idd = 1.853028e-3
gain_db = 2.061626e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "ss_hot"
i1 = 1.786726e-3
i2a = 3.343323e-5
idd = 4.093997e-3
gain_db = 1.941862e1

[[headroom]]
device = "M1"
corner = "ss_hot"
vdd = 1.62
vds = 2.880000e-1
saturation = 2.374658e-1

[[headroom]]
device = "M1a"
corner = "tt"
vdd = 1.62
vds = 7.425602e-1
saturation = 1.112878e-1

[[headroom]]
device = "M3a"
corner = "ss_hot"
vdd = 1.62
vds = 1.332000e0
saturation = 3.792014e-1

[[headroom]]
device = "M3"
corner = "ss_hot"
vdd = 1.62
vds = 4.359406e-1
saturation = 3.858051e-1

[[corner]]
name = "tt"
vdd = 1.8
temp = 27
i_sw = 5.490602e-4
idd = 1.829042e-3
gm_total = 1.114807e-2
n_signal = 8.328762e0
gain_db = 2.063514e1
node_a_division_db = -1.277095e0
iip3_dbm = 1.004000e1
bw_hz = 3.184643e7
rl_ohm = 1.515924e3
n_eq19 = 8.119161e0
im2_suppression_db = -3.666754e1
gain_half_rl_db = 1.461454e1
n_error_two_m3a_fingers_dropped = -1.378420e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.721237e1
gm_2g4 = 8.684931e-3
gain_2g4_db = 1.846648e1
gain_2g4_without_cn_db = 1.728909e1
k_re = 1.107368e0
k_im = 4.370221e-2
cp2_f = 2.317744e-14
cancelled_share = 9.544877e-1
n_offset = 7.999341e0
im2_suppression_offset_db = -2.966471e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.178800e0
gamma = 1.836958e0
noise_eq23 = 1.572746e1
noise_eq24 = 7.688144e1
bias_i1 = 7.999396e-4
bias_i2a = 1.958135e-5
bias_gain_db = 2.063290e1
idd_spread = 2.171572e-3
gain_spread_db = 1.974807e1
vgs_m1 = 8.610269e-1
vgs_m1a = 6.798822e-1
v_out = 9.676667e-1
gm2_m1 = 2.271603e-2
im2_m1_held = 2.286447e-2
k_simulated_re = 1.108405e0
k_simulated_im = 4.057940e-2
k_held_re = 1.108405e0
k_held_im = 4.057940e-2
g_a_s = 7.542388e-3
c_a_f = 3.967308e-14
g_a_steered_s = 5.541599e-3
c_a_steered_f = 3.544073e-14
g_c_s = 1.694070e-4
c_c_f = 2.302979e-14
cgd_m4a_f = 1.476585e-16
gm_m3a_s = 1.410950e-3
g_a_fit_s = -2.072192e-4
c_a_fit_f = -4.379693e-15
gm_m1_s = 8.175955e-3
gm_m1a_s = 3.568494e-4
c_c_held_f = 8.412312e-16
pole_c_held_hz = -5.592460e10

[[corner]]
name = "ss_hot"
vdd = 1.62
temp = 125
i_sw = 5.910980e-4
idd = 1.966795e-3
gm_total = 9.065765e-3
n_signal = 7.869883e0
gain_db = 1.671681e1
node_a_division_db = -1.276518e0
iip3_dbm = 1.279910e1
bw_hz = 4.066139e7
rl_ohm = 1.187287e3
n_eq19 = 7.367279e0
im2_suppression_db = -2.132190e1
gain_half_rl_db = 1.069621e1
n_error_two_m3a_fingers_dropped = -4.985276e-2
im2_suppression_two_m3a_fingers_dropped_db = -2.604622e1
gm_2g4 = 7.008992e-3
gain_2g4_db = 1.448183e1
gain_2g4_without_cn_db = 1.327940e1
k_re = 1.108117e0
k_im = 4.365084e-2
cp2_f = 2.294821e-14
cancelled_share = 9.707518e-1
n_offset = 7.532726e0
im2_suppression_offset_db = -2.247904e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.200810e0
gamma = 1.920441e0
noise_eq23 = 1.995170e1
noise_eq24 = 9.708439e1
bias_i1 = 8.702309e-4
bias_i2a = 1.816642e-5
bias_gain_db = 1.687285e1
idd_spread = 2.339423e-3
gain_spread_db = 1.604724e1
vgs_m1 = 8.621166e-1
vgs_m1a = 6.610650e-1
v_out = 9.181968e-1
gm2_m1 = 1.425866e-2
im2_m1_held = 1.447395e-2
k_simulated_re = 1.108513e0
k_simulated_im = 5.500018e-2
k_held_re = 1.108513e0
k_held_im = 5.500018e-2
g_a_s = 6.573878e-3
c_a_f = 4.159880e-14
g_a_steered_s = 4.689123e-3
c_a_steered_f = 3.736394e-14
g_c_s = 1.400021e-4
c_c_f = 2.257390e-14
cgd_m4a_f = 3.743118e-16
gm_m3a_s = 1.101800e-3
g_a_fit_s = 7.400133e-4
c_a_fit_f = -1.192135e-15
gm_m1_s = 6.737814e-3
gm_m1a_s = 2.958051e-4
c_c_held_f = 5.896673e-16
pole_c_held_hz = -8.395024e10

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.689459e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.397172e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.046954e1

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 8.766878e0

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "whole"
m3a_fingers = 3.806164e0

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "whole"
m3a_fingers = 1.738503e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.879950e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.001370e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.104543e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 9.162105e0

[[n_prediction]]
corner = "ss_hot"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 7.862718e0
