# A sizing record for the layout and netlist cases, written by `diode-mirror-sizer size`
# from the five-corner fits and kept here as it was written.

[operating_point]
corner = "tt"
overrides = []
i1 = 8.000000e-4
i2a = 1.960572e-5
n = 8.000000e0
n_eq9 = 8.258991e0
n_eq19 = 8.119745e0
n_eq7_summed_drain = 4.129496e0
rho = 2.024043e-1
m1_density_a_per_m = 2.000000e1
m1a_density_a_per_m = 1.960572e0
i_m3a = 2.509133e-4
i_sw = 5.490867e-4
v_a = 2.880000e-1
v_c = 9.225790e-1
n_offset = 7.999330e0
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
vgs = 6.798733e-1
vds = 9.225790e-1
id = 1.960572e-5

[[device]]
name = "M2a"
model = "sky130_fd_pr__nfet_01v8"
fingers = 10
w = 1
l = 0.15
vgs = 6.798733e-1
vds = 9.225790e-1
id = 1.960572e-5

[[device]]
name = "M3a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.774210e-1
vds = 1.512000e0
id = 2.509133e-4

[[device]]
name = "M4a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.774210e-1
vds = 1.512000e0
id = 2.509133e-4

[[device]]
name = "M5a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.774210e-1
vds = 8.774203e-1
id = 1.960572e-5

[[device]]
name = "M6a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.774210e-1
vds = 8.774203e-1
id = 1.960572e-5

[[device]]
name = "M3"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.395632e-1
vds = 8.042184e-1
id = 2.745433e-4

[[device]]
name = "M4"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.395632e-1
vds = 8.042184e-1
id = 2.745433e-4

[[device]]
name = "M5"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.395632e-1
vds = 8.042184e-1
id = 2.745433e-4

[[device]]
name = "M6"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.395632e-1
vds = 8.042184e-1
id = 2.745433e-4

[load]
rl_segments = 2
rl_length_um = 7.265
rl_ohm = 1.289016e3
rl_cold_ohm = 1.515301e3
rl_sigma = 5.027459e-3
cl_units = 17
cl_unit_f = 2.060450e-13

[miller]
cn_units = 1
cn_removed = false
cn_unit_f = 2.060450e-13
k_re = 1.107385e0
k_im = 4.413701e-2
cp2_f = 2.317739e-14
cancelled_share = 9.546417e-1
pz_difference = 1.660003e-15
k_simulated_re = 1.108536e0
k_simulated_im = 4.098090e-2
cc_check_units = 1
cc_check_k_re = 1.108536e0
cc_check_k_im = 4.098090e-2
cc_seen_f = -2.901093e-15
cc_expected_f = -2.901093e-15
cc_without_cn_f = 1.946217e-14
cn_units_refused = 2
refused_corner = "ff_cold"
refused_lo = "balanced"
refused_mode = "node C with K held"
refused_damping = -1.000000e0
refused_pole_re_hz = 4.139310e9
refused_pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.391224e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.867679e7
pole_im_hz = 9.950630e-21

[[stability]]
corner = "tt"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.493632e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.308872e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.598204e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.112795e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.698858e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ff_cold"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.059787e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.107919e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -8.434136e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.164913e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -8.057256e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.432135e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.025883e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.529961e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "sf"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.707042e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.338961e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -9.442970e7
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.443838e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "fs"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -8.883311e7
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
mirrored_gain_margin_db = 3.463050e0
mirrored_supply_margin = 5.932054e-4
constant_gm_gain_margin_db = 6.008813e0
constant_gm_supply_margin = -1.470490e-3
constant_gm_supply = 3.051134e-5

[[bias_rc]]
name = "M1 gate"
coupling_units = 6
resistor_units = 4
capacitance_f = 1.299560e-12
resistance_ohm = 1.406226e4
time_constant_s = 1.827474e-8
divider_db = -4.336593e-1

[[bias_rc]]
name = "M1a gate"
coupling_units = 2
resistor_units = 13
capacitance_f = 4.259770e-13
resistance_ohm = 4.570233e4
time_constant_s = 1.946814e-8
divider_db = -2.878808e-1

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
capacitance_f = 2.604117e-12
resistance_ohm = 1.759920e3
time_constant_s = 4.583038e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MR2 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 8.629480e-13
resistance_ohm = 2.658450e3
time_constant_s = 2.294104e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MRS gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 1.298741e-12
resistance_ohm = 2.206714e3
time_constant_s = 2.865950e-9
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
gain_db = 1.922452e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "ff_cold"
i1 = 7.177844e-4
i2a = 2.254965e-5
idd = 1.610668e-3
gain_db = 2.204009e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "ss_hot"
i1 = 8.702309e-4
i2a = 1.816642e-5
idd = 1.906795e-3
gain_db = 1.546305e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "sf"
i1 = 8.216065e-4
i2a = 1.937938e-5
idd = 1.811972e-3
gain_db = 1.926226e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "fs"
i1 = 7.791109e-4
i2a = 1.972281e-5
idd = 1.727667e-3
gain_db = 1.916733e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "tt"
i1 = 7.970562e-4
i2a = 1.952483e-5
idd = 1.793232e-3
gain_db = 1.920788e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "ff_cold"
i1 = 4.125082e-4
i2a = 1.456055e-5
idd = 9.512995e-4
gain_db = 1.922689e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "ss_hot"
i1 = 1.786726e-3
i2a = 3.343323e-5
idd = 3.970490e-3
gain_db = 1.800881e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "sf"
i1 = 8.218948e-4
i2a = 1.938484e-5
idd = 1.843184e-3
gain_db = 1.926387e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "fs"
i1 = 7.736562e-4
i2a = 1.961272e-5
idd = 1.746152e-3
gain_db = 1.913483e1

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
vds = 6.554091e-1
saturation = 1.118146e-1

[[headroom]]
device = "M3a"
corner = "ss_hot"
vdd = 1.62
vds = 1.332000e0
saturation = 3.791815e-1

[[headroom]]
device = "M3"
corner = "ss_hot"
vdd = 1.62
vds = 4.362705e-1
saturation = 3.857783e-1

[[corner]]
name = "tt"
vdd = 1.8
temp = 27
i_sw = 5.490867e-4
idd = 1.769042e-3
gm_total = 1.114780e-2
n_signal = 8.329034e0
gain_db = 1.922655e1
node_a_division_db = -1.271378e0
iip3_dbm = 1.003991e1
bw_hz = 3.524932e7
rl_ohm = 1.289016e3
n_eq19 = 8.119745e0
im2_suppression_db = -3.662572e1
gain_half_rl_db = 1.320595e1
n_error_two_m3a_fingers_dropped = -1.379039e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.720847e1
gm_2g4 = 8.684561e-3
gain_2g4_db = 1.705773e1
gain_2g4_without_cn_db = 1.588560e1
k_re = 1.107385e0
k_im = 4.413701e-2
cp2_f = 2.317739e-14
cancelled_share = 9.546417e-1
n_offset = 7.999330e0
im2_suppression_offset_db = -2.965267e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.171060e0
gamma = 1.836958e0
noise_eq23 = 1.572746e1
noise_eq24 = 7.675285e1
bias_i1 = 7.999396e-4
bias_i2a = 1.958135e-5
bias_gain_db = 1.922452e1
idd_spread = 2.235401e-3
gain_spread_db = 1.795803e1
vgs_m1 = 8.610269e-1
vgs_m1a = 6.798733e-1
v_out = 1.092218e0
gm2_m1 = 2.271603e-2
im2_m1_held = 2.286447e-2
k_simulated_re = 1.108536e0
k_simulated_im = 4.098090e-2
k_held_re = 1.108536e0
k_held_im = 4.098090e-2
g_a_s = 7.571486e-3
c_a_f = 3.958221e-14
g_a_steered_s = 5.577054e-3
c_a_steered_f = 3.540305e-14
g_c_s = 1.693921e-4
c_c_f = 2.302973e-14
cgd_m4a_f = 1.476632e-16
gm_m3a_s = 1.410873e-3
g_a_fit_s = -2.095525e-4
c_a_fit_f = -4.867772e-15
gm_m1_s = 8.175955e-3
gm_m1a_s = 3.568055e-4
c_c_held_f = 8.141316e-16
pole_c_held_hz = -5.802730e10

[[corner]]
name = "ff_cold"
vdd = 1.98
temp = -40
i_sw = 4.671485e-4
idd = 1.610668e-3
gm_total = 1.339682e-2
n_signal = 8.886359e0
gain_db = 2.222282e1
node_a_division_db = -1.477497e0
iip3_dbm = 7.371848e0
bw_hz = 3.000198e7
rl_ohm = 1.514465e3
n_eq19 = 8.092573e0
im2_suppression_db = -3.883203e1
gain_half_rl_db = 1.620222e1
n_error_two_m3a_fingers_dropped = -1.350094e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.739272e1
gm_2g4 = 1.017710e-2
gain_2g4_db = 1.983527e1
gain_2g4_without_cn_db = 1.870725e1
k_re = 1.104857e0
k_im = 4.601510e-2
cp2_f = 2.329632e-14
cancelled_share = 9.274089e-1
n_offset = 7.646577e0
im2_suppression_offset_db = -2.511430e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.125600e0
gamma = 1.788305e0
noise_eq23 = 1.306495e1
noise_eq24 = 6.394055e1
bias_i1 = 7.177844e-4
bias_i2a = 2.254965e-5
bias_gain_db = 2.204009e1
idd_spread = 2.029131e-3
gain_spread_db = 2.076437e1
vgs_m1 = 8.513482e-1
vgs_m1a = 6.774722e-1
v_out = 1.272520e0
gm2_m1 = 3.300934e-2
im2_m1_held = 3.310618e-2
k_simulated_re = 1.102575e0
k_simulated_im = 4.839527e-2
k_held_re = 1.102575e0
k_held_im = 4.839527e-2
g_a_s = 8.322290e-3
c_a_f = 3.743485e-14
g_a_steered_s = 6.371930e-3
c_a_steered_f = 3.342140e-14
g_c_s = 1.924828e-4
c_c_f = 2.345156e-14
cgd_m4a_f = -1.552349e-16
gm_m3a_s = 1.710471e-3
g_a_fit_s = 1.630254e-4
c_a_fit_f = 9.304739e-15
gm_m1_s = 9.581461e-3
gm_m1a_s = 4.293497e-4
c_c_held_f = 2.161294e-15
pole_c_held_hz = -2.525634e10

[[corner]]
name = "ss_hot"
vdd = 1.62
temp = 125
i_sw = 5.911231e-4
idd = 1.906795e-3
gm_total = 9.065530e-3
n_signal = 7.870076e0
gain_db = 1.530678e1
node_a_division_db = -1.271885e0
iip3_dbm = 1.279913e1
bw_hz = 4.501356e7
rl_ohm = 1.009406e3
n_eq19 = 7.367870e0
im2_suppression_db = -2.133070e1
gain_half_rl_db = 9.286181e0
n_error_two_m3a_fingers_dropped = -4.992889e-2
im2_suppression_two_m3a_fingers_dropped_db = -2.603296e1
gm_2g4 = 7.009395e-3
gain_2g4_db = 1.307253e1
gain_2g4_without_cn_db = 1.187398e1
k_re = 1.108141e0
k_im = 4.398644e-2
cp2_f = 2.294811e-14
cancelled_share = 9.709695e-1
n_offset = 7.533717e0
im2_suppression_offset_db = -2.248952e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.194840e0
gamma = 1.920441e0
noise_eq23 = 1.995170e1
noise_eq24 = 9.684238e1
bias_i1 = 8.702309e-4
bias_i2a = 1.816642e-5
bias_gain_db = 1.546305e1
idd_spread = 2.414133e-3
gain_spread_db = 1.427010e1
vgs_m1 = 8.621166e-1
vgs_m1a = 6.610542e-1
v_out = 1.023317e0
gm2_m1 = 1.425866e-2
im2_m1_held = 1.447395e-2
k_simulated_re = 1.108867e0
k_simulated_im = 5.382848e-2
k_held_re = 1.108867e0
k_held_im = 5.382848e-2
g_a_s = 6.596118e-3
c_a_f = 4.153801e-14
g_a_steered_s = 4.718983e-3
c_a_steered_f = 3.733574e-14
g_c_s = 1.399892e-4
c_c_f = 2.257380e-14
cgd_m4a_f = 3.743176e-16
gm_m3a_s = 1.101725e-3
g_a_fit_s = 6.419090e-4
c_a_fit_f = -2.653867e-15
gm_m1_s = 6.737814e-3
gm_m1a_s = 2.957679e-4
c_c_held_f = 5.165620e-16
pole_c_held_hz = -9.470454e10

[[corner]]
name = "sf"
vdd = 1.8
temp = 27
i_sw = 5.584853e-4
idd = 1.811972e-3
gm_total = 1.109468e-2
n_signal = 8.131107e0
gain_db = 1.918507e1
node_a_division_db = -1.265832e0
iip3_dbm = 1.021375e1
bw_hz = 3.524932e7
rl_ohm = 1.289016e3
n_eq19 = 8.465148e0
im2_suppression_db = -2.520087e1
gain_half_rl_db = 1.316447e1
n_error_two_m3a_fingers_dropped = -1.730800e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.523506e1
gm_2g4 = 8.723645e-3
gain_2g4_db = 1.709673e1
gain_2g4_without_cn_db = 1.595175e1
k_re = 1.106905e0
k_im = 4.264404e-2
cp2_f = 2.282616e-14
cancelled_share = 9.650017e-1
n_offset = 8.370419e0
im2_suppression_offset_db = -2.542311e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.123390e0
gamma = 1.835309e0
noise_eq23 = 1.565166e1
noise_eq24 = 7.638554e1
bias_i1 = 8.216065e-4
bias_i2a = 1.937938e-5
bias_gain_db = 1.926226e1
idd_spread = 2.290962e-3
gain_spread_db = 1.798464e1
vgs_m1 = 8.110730e-1
vgs_m1a = 6.199407e-1
v_out = 1.080103e0
gm2_m1 = 2.300344e-2
im2_m1_held = 2.315115e-2
k_simulated_re = 1.106128e0
k_simulated_im = 4.260997e-2
k_held_re = 1.106128e0
k_held_im = 4.260997e-2
g_a_s = 7.663229e-3
c_a_f = 3.696679e-14
g_a_steered_s = 5.637101e-3
c_a_steered_f = 3.276818e-14
g_c_s = 1.751054e-4
c_c_f = 2.266120e-14
cgd_m4a_f = 1.649645e-16
gm_m3a_s = 1.423801e-3
g_a_fit_s = -1.616167e-6
c_a_fit_f = 3.436987e-15
gm_m1_s = 8.208177e-3
gm_m1a_s = 3.549957e-4
c_c_held_f = 9.589483e-16
pole_c_held_hz = -5.105324e10

[[corner]]
name = "fs"
vdd = 1.8
temp = 27
i_sw = 5.414271e-4
idd = 1.727667e-3
gm_total = 1.117718e-2
n_signal = 8.481769e0
gain_db = 1.924942e1
node_a_division_db = -1.274742e0
iip3_dbm = 9.895448e0
bw_hz = 3.524932e7
rl_ohm = 1.289016e3
n_eq19 = 7.793981e0
im2_suppression_db = -3.155703e1
gain_half_rl_db = 1.322882e1
n_error_two_m3a_fingers_dropped = -1.018710e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.983899e1
gm_2g4 = 8.619730e-3
gain_2g4_db = 1.699264e1
gain_2g4_without_cn_db = 1.580673e1
k_re = 1.107710e0
k_im = 4.624028e-2
cp2_f = 2.348888e-14
cancelled_share = 9.448380e-1
n_offset = 7.670791e0
im2_suppression_offset_db = -2.503196e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.219360e0
gamma = 1.839300e0
noise_eq23 = 1.582160e1
noise_eq24 = 7.720932e1
bias_i1 = 7.791109e-4
bias_i2a = 1.972281e-5
bias_gain_db = 1.916733e1
idd_spread = 2.181883e-3
gain_spread_db = 1.791050e1
vgs_m1 = 9.111958e-1
vgs_m1a = 7.403832e-1
v_out = 1.102092e0
gm2_m1 = 2.238457e-2
im2_m1_held = 2.253408e-2
k_simulated_re = 1.110874e0
k_simulated_im = 3.995538e-2
k_held_re = 1.110874e0
k_held_im = 3.995538e-2
g_a_s = 7.485804e-3
c_a_f = 4.200990e-14
g_a_steered_s = 5.518017e-3
c_a_steered_f = 3.784617e-14
g_c_s = 1.626957e-4
c_c_f = 2.335733e-14
cgd_m4a_f = 1.315466e-16
gm_m3a_s = 1.379947e-3
g_a_fit_s = -4.140329e-4
c_a_fit_f = -1.337319e-14
gm_m1_s = 8.137672e-3
gm_m1a_s = 3.583583e-4
c_c_held_f = 6.438769e-16
pole_c_held_hz = -7.092745e10

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.695540e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.397317e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.053710e1

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 8.792029e0

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "whole"
m3a_fingers = 3.154537e0

[[n_prediction]]
corner = "ff_cold"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.448992e1

[[n_prediction]]
corner = "ff_cold"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.059423e1

[[n_prediction]]
corner = "ff_cold"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 8.238897e0

[[n_prediction]]
corner = "ff_cold"
stage = "tile"
form = "whole"
m3a_fingers = 1.886676e1

[[n_prediction]]
corner = "ff_cold"
stage = "summed_drain"
form = "whole"
m3a_fingers = 4.847946e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.900547e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.009342e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.104691e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 9.201731e0

[[n_prediction]]
corner = "ss_hot"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 7.911180e0

[[n_prediction]]
corner = "sf"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.899659e1

[[n_prediction]]
corner = "sf"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.516800e1

[[n_prediction]]
corner = "sf"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.099214e1

[[n_prediction]]
corner = "sf"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 9.327888e0

[[n_prediction]]
corner = "sf"
stage = "summed_drain"
form = "whole"
m3a_fingers = 2.817645e0

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "lo_on"
m3a_fingers = 2.280289e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.541634e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "low_offset"
m3a_fingers = 2.291513e1

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 1.022750e1

[[n_prediction]]
corner = "fs"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 8.335486e0

[[n_prediction]]
corner = "fs"
stage = "tile"
form = "whole"
m3a_fingers = 5.949316e0

[[n_prediction]]
corner = "fs"
stage = "summed_drain"
form = "whole"
m3a_fingers = 3.472828e0
