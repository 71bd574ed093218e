# A sizing record for tests/sizing.rs, kept as the sizer wrote it with
# `diode-mirror-sizer size --i2a 4e-5 --limits tests/cases/limits_tt_ss_hot.toml
# --sweeps build/characterisation --output tests/cases/sizing_i2a_40ua.toml`.
# Currents in A, voltages in V, widths in um.

[operating_point]
corner = "tt"
overrides = ["--i2a"]
i1 = 8.000000e-4
i2a = 4.000000e-5
n = 4.000000e0
n_eq9 = 4.141623e0
n_eq19 = 4.442527e0
n_eq7_summed_drain = 2.070811e0
rho = 2.070811e-1
m1_density_a_per_m = 2.000000e1
m1a_density_a_per_m = 2.000000e0
i_m3a = 2.134316e-4
i_sw = 5.865684e-4
v_a = 2.880000e-1
v_c = 8.145943e-1
n_offset = 4.604609e0
n_first_pass = 4.000000e0
refined = false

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
fingers = 20
w = 1
l = 0.15
vgs = 6.859061e-1
vds = 8.145943e-1
id = 4.000000e-5

[[device]]
name = "M2a"
model = "sky130_fd_pr__nfet_01v8"
fingers = 20
w = 1
l = 0.15
vgs = 6.859061e-1
vds = 8.145943e-1
id = 4.000000e-5

[[device]]
name = "M3a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 8
w = 1
l = 0.15
vgs = 9.854057e-1
vds = 1.512000e0
id = 2.134316e-4

[[device]]
name = "M4a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 8
w = 1
l = 0.15
vgs = 9.854057e-1
vds = 1.512000e0
id = 2.134316e-4

[[device]]
name = "M5a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 9.854057e-1
vds = 9.854053e-1
id = 4.000000e-5

[[device]]
name = "M6a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 9.854057e-1
vds = 9.854053e-1
id = 4.000000e-5

[[device]]
name = "M3"
model = "sky130_fd_pr__nfet_01v8"
fingers = 8
w = 2
l = 0.15
vgs = 8.304921e-1
vds = 5.986544e-1
id = 2.932842e-4

[[device]]
name = "M4"
model = "sky130_fd_pr__nfet_01v8"
fingers = 8
w = 2
l = 0.15
vgs = 8.304921e-1
vds = 5.986544e-1
id = 2.932842e-4

[[device]]
name = "M5"
model = "sky130_fd_pr__nfet_01v8"
fingers = 8
w = 2
l = 0.15
vgs = 8.304921e-1
vds = 5.986544e-1
id = 2.932842e-4

[[device]]
name = "M6"
model = "sky130_fd_pr__nfet_01v8"
fingers = 8
w = 2
l = 0.15
vgs = 8.304921e-1
vds = 5.986544e-1
id = 2.932842e-4

[load]
rl_segments = 2
rl_length_um = 8.795
rl_ohm = 1.557100e3
rl_cold_ohm = 1.557100e3
rl_sigma = 4.578322e-3
cl_units = 16
cl_unit_f = 2.060450e-13

[miller]
cn_units = 1
cn_removed = false
cn_unit_f = 2.060450e-13
k_re = 1.058392e0
k_im = 1.431663e-1
cp2_f = 1.845418e-14
cancelled_share = 6.519610e-1
pz_difference = 1.816441e-15
k_simulated_re = 1.061614e0
k_simulated_im = 1.356622e-1
cc_check_units = 1
cc_check_k_re = 1.061614e0
cc_check_k_im = 1.356622e-1
cc_seen_f = -2.002609e-15
cc_expected_f = -2.002609e-15
cc_without_cn_f = 1.069263e-14
cn_units_refused = 2
refused_corner = "ss_hot"
refused_lo = "balanced"
refused_mode = "node C with K held"
refused_damping = -1.000000e0
refused_pole_re_hz = 2.676876e10
refused_pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.974889e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.616433e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -2.034267e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.554013e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.644483e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.390201e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.681196e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.347653e8
pole_im_hz = 0.000000e0

[bias]
kept = "mirrored IREF"
constant_gm_started = true
replica_fingers = 1
main_source_fingers = 6
auxiliary_source_fingers = 4
auxiliary_replica_fingers = 20
switch_source_fingers = 4
iref = 1.000000e-5
main_replica_w = 2.070000e0
auxiliary_replica_w = 1.125000e0
switch_replica_w = 2.180000e0
network_supply = 1.500000e-4
spread_side = 1.179967e-1
spread_pair = 2.331970e-1
spread_shared = 1.151833e-1
spread_own = 2.561339e-2
gm_over_id_mb1 = 1.281225e1
gm_over_id_mp1 = 7.250987e0
gm_over_id_m1 = 1.021994e1
mirrored_gain_margin_db = 4.891016e0
mirrored_supply_margin = 5.352497e-4
constant_gm_gain_margin_db = 7.372144e0
constant_gm_supply_margin = -1.578482e-3
constant_gm_supply = 3.051134e-5

[[bias_rc]]
name = "M1 gate"
coupling_units = 6
resistor_units = 5
capacitance_f = 1.297461e-12
resistance_ohm = 1.492475e4
time_constant_s = 1.936428e-8
divider_db = -4.196189e-1

[[bias_rc]]
name = "M1a gate"
coupling_units = 3
resistor_units = 10
capacitance_f = 6.452988e-13
resistance_ohm = 2.984950e4
time_constant_s = 1.926185e-8
divider_db = -3.735508e-1

[[bias_rc]]
name = "LO gate"
coupling_units = 4
resistor_units = 7
capacitance_f = 8.641614e-13
resistance_ohm = 2.089465e4
time_constant_s = 1.805635e-8
divider_db = -4.114559e-1

[[bias_rc]]
name = "MR1 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 2.599919e-12
resistance_ohm = 1.759920e3
time_constant_s = 4.575650e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MR2 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 1.312704e-12
resistance_ohm = 1.329225e3
time_constant_s = 1.744879e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MRS gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 1.730822e-12
resistance_ohm = 2.207448e3
time_constant_s = 3.820698e-9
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
capacitance_f = 4.995000e-13
resistance_ohm = 1.379123e4
time_constant_s = 6.888718e-9
divider_db = 0.000000e0

[[bias_study]]
scheme = "mirrored IREF"
corner = "tt"
i1 = 7.999396e-4
i2a = 3.998236e-5
idd = 1.829844e-3
gain_db = 2.055446e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "ss_hot"
i1 = 8.702309e-4
i2a = 3.714423e-5
idd = 1.964750e-3
gain_db = 1.689102e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "tt"
i1 = 7.970562e-4
i2a = 3.987164e-5
idd = 1.853858e-3
gain_db = 2.053780e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "ss_hot"
i1 = 1.786726e-3
i2a = 6.684487e-5
idd = 4.078482e-3
gain_db = 1.937214e1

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
vds = 6.345943e-1
saturation = 1.124226e-1

[[headroom]]
device = "M3a"
corner = "ss_hot"
vdd = 1.62
vds = 1.332000e0
saturation = 4.996460e-1

[[headroom]]
device = "M3"
corner = "ss_hot"
vdd = 1.62
vds = 3.808923e-1
saturation = 3.308167e-1

[[corner]]
name = "tt"
vdd = 1.8
temp = 27
i_sw = 5.865684e-4
idd = 1.829844e-3
gm_total = 1.075398e-2
n_signal = 3.579216e0
gain_db = 2.055531e1
node_a_division_db = -1.042168e0
iip3_dbm = 1.099601e1
bw_hz = 3.100428e7
rl_ohm = 1.557100e3
n_eq19 = 4.442527e0
im2_suppression_db = -2.003381e1
gain_half_rl_db = 1.453471e1
n_error_two_m3a_fingers_dropped = -3.247086e-1
im2_suppression_two_m3a_fingers_dropped_db = -9.770123e0
gm_2g4 = 8.517602e-3
gain_2g4_db = 1.853028e1
gain_2g4_without_cn_db = 1.835388e1
k_re = 1.058392e0
k_im = 1.431663e-1
cp2_f = 1.845418e-14
cancelled_share = 6.519610e-1
n_offset = 4.604609e0
im2_suppression_offset_db = -1.750119e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.162990e0
gamma = 1.836958e0
noise_eq23 = 6.740341e0
noise_eq24 = 3.255109e1
bias_i1 = 7.999396e-4
bias_i2a = 3.998236e-5
bias_gain_db = 2.055446e1
idd_spread = 2.296203e-3
gain_spread_db = 1.923809e1
vgs_m1 = 8.610269e-1
vgs_m1a = 6.859061e-1
v_out = 8.866544e-1
gm2_m1 = 2.271603e-2
im2_m1_held = 2.286447e-2
k_simulated_re = 1.061614e0
k_simulated_im = 1.356622e-1
k_held_re = 1.061614e0
k_held_im = 1.356622e-1
g_a_s = 8.608095e-3
c_a_f = 4.490443e-14
g_a_steered_s = 6.448076e-3
c_a_steered_f = 3.929679e-14
g_c_s = 2.573412e-4
c_c_f = 1.838862e-14
cgd_m4a_f = 6.555547e-17
gm_m3a_s = 9.210797e-4
g_a_fit_s = -2.891861e-4
c_a_fit_f = -3.385739e-15
gm_m1_s = 8.175955e-3
gm_m1a_s = 7.202750e-4
c_c_held_f = 5.758940e-15
pole_c_held_hz = -1.877065e10

[[corner]]
name = "ss_hot"
vdd = 1.62
temp = 125
i_sw = 6.108200e-4
idd = 1.964750e-3
gm_total = 8.826469e-3
n_signal = 3.479519e0
gain_db = 1.671746e1
node_a_division_db = -1.077400e0
iip3_dbm = 1.372227e1
bw_hz = 3.958515e7
rl_ohm = 1.219567e3
n_eq19 = 3.951813e0
im2_suppression_db = -3.827733e1
gain_half_rl_db = 1.069686e1
n_error_two_m3a_fingers_dropped = -2.408548e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.236490e1
gm_2g4 = 6.956107e-3
gain_2g4_db = 1.464904e1
gain_2g4_without_cn_db = 1.425532e1
k_re = 1.066260e0
k_im = 1.320421e-1
cp2_f = 1.876898e-14
cancelled_share = 7.273946e-1
n_offset = 4.206313e0
im2_suppression_offset_db = -2.483763e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.173530e0
gamma = 1.920441e0
noise_eq23 = 8.550729e0
noise_eq24 = 4.085920e1
bias_i1 = 8.702309e-4
bias_i2a = 3.714423e-5
bias_gain_db = 1.689102e1
idd_spread = 2.472088e-3
gain_spread_db = 1.566598e1
vgs_m1 = 8.621166e-1
vgs_m1a = 6.684387e-1
v_out = 8.750640e-1
gm2_m1 = 1.425866e-2
im2_m1_held = 1.447395e-2
k_simulated_re = 1.062301e0
k_simulated_im = 1.517345e-1
k_held_re = 1.062301e0
k_held_im = 1.517345e-1
g_a_s = 7.458381e-3
c_a_f = 4.685615e-14
g_a_steered_s = 5.471604e-3
c_a_steered_f = 4.127908e-14
g_c_s = 2.176324e-4
c_c_f = 1.859214e-14
cgd_m4a_f = 1.768339e-16
gm_m3a_s = 7.572562e-4
g_a_fit_s = 7.051067e-4
c_a_fit_f = 1.373468e-17
gm_m1_s = 6.737814e-3
gm_m1a_s = 6.002712e-4
c_c_held_f = 5.932141e-15
pole_c_held_hz = -1.849816e10

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.150160e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_dc"
m3a_fingers = 9.491781e0

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "low_offset"
m3a_fingers = 1.423916e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 8.459339e0

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 5.471271e0

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "whole"
m3a_fingers = 1.085689e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on"
m3a_fingers = 9.974161e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_dc"
m3a_fingers = 6.435046e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "low_offset"
m3a_fingers = 1.225153e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 7.476966e0

[[n_prediction]]
corner = "ss_hot"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 4.923100e0
