# A sizing record for tests/sizing.rs, kept as the sizer wrote it with
# `diode-mirror-sizer size --n 6 --limits tests/cases/limits_tt_ss_hot.toml
# --sweeps build/characterisation --output tests/cases/sizing_n6.toml`.
# Currents in A, voltages in V, widths in um.

[operating_point]
corner = "tt"
overrides = ["--n"]
i1 = 8.000000e-4
i2a = 2.819662e-5
n = 6.000000e0
n_eq9 = 5.843235e0
n_eq19 = 6.000000e0
n_eq7_summed_drain = 2.921618e0
rho = 2.059494e-1
m1_density_a_per_m = 2.000000e1
m1a_density_a_per_m = 2.014045e0
i_m3a = 2.454305e-4
i_sw = 5.545695e-4
v_a = 2.880000e-1
v_c = 8.721730e-1
n_offset = 6.060721e0
n_first_pass = 6.000000e0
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
fingers = 14
w = 1
l = 0.15
vgs = 6.836064e-1
vds = 8.721730e-1
id = 2.819662e-5

[[device]]
name = "M2a"
model = "sky130_fd_pr__nfet_01v8"
fingers = 14
w = 1
l = 0.15
vgs = 6.836064e-1
vds = 8.721730e-1
id = 2.819662e-5

[[device]]
name = "M3a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 12
w = 1
l = 0.15
vgs = 9.278270e-1
vds = 1.512000e0
id = 2.454305e-4

[[device]]
name = "M4a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 12
w = 1
l = 0.15
vgs = 9.278270e-1
vds = 1.512000e0
id = 2.454305e-4

[[device]]
name = "M5a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 9.278270e-1
vds = 9.278279e-1
id = 2.819662e-5

[[device]]
name = "M6a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 9.278270e-1
vds = 9.278279e-1
id = 2.819662e-5

[[device]]
name = "M3"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.484918e-1
vds = 6.669423e-1
id = 2.772848e-4

[[device]]
name = "M4"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.484918e-1
vds = 6.669423e-1
id = 2.772848e-4

[[device]]
name = "M5"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.484918e-1
vds = 6.669423e-1
id = 2.772848e-4

[[device]]
name = "M6"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.484918e-1
vds = 6.669423e-1
id = 2.772848e-4

[load]
rl_segments = 2
rl_length_um = 8.605
rl_ohm = 1.523808e3
rl_cold_ohm = 1.523808e3
rl_sigma = 4.627632e-3
cl_units = 16
cl_unit_f = 2.060450e-13

[miller]
cn_units = 1
cn_removed = false
cn_unit_f = 2.060450e-13
k_re = 1.088181e0
k_im = 7.205948e-2
cp2_f = 2.043674e-14
cancelled_share = 8.890536e-1
pz_difference = 2.142474e-15
k_simulated_re = 1.087940e0
k_simulated_im = 6.838986e-2
cc_check_units = 1
cc_check_k_re = 1.087940e0
cc_check_k_im = 6.838986e-2
cc_seen_f = -3.003189e-15
cc_expected_f = -3.003189e-15
cc_without_cn_f = 1.511650e-14
cn_units_refused = 2
refused_corner = "ss_hot"
refused_lo = "balanced"
refused_mode = "node C with K held"
refused_damping = -1.000000e0
refused_pole_re_hz = 7.042078e9
refused_pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.690637e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.256973e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.789905e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "tt"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.190049e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.374400e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "balanced"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.080581e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "differential"
damping = 1.000000e0
pole_re_hz = -1.431136e8
pole_im_hz = 0.000000e0

[[stability]]
corner = "ss_hot"
lo = "steered"
mode = "common"
damping = 1.000000e0
pole_re_hz = -1.035799e8
pole_im_hz = 0.000000e0

[bias]
kept = "mirrored IREF"
constant_gm_started = true
replica_fingers = 1
main_source_fingers = 6
auxiliary_source_fingers = 2
auxiliary_replica_fingers = 14
switch_source_fingers = 4
iref = 1.000000e-5
main_replica_w = 2.070000e0
auxiliary_replica_w = 8.400000e-1
switch_replica_w = 1.730000e0
network_supply = 1.300000e-4
spread_side = 1.179967e-1
spread_pair = 2.331970e-1
spread_shared = 1.151833e-1
spread_own = 2.561339e-2
gm_over_id_mb1 = 1.281225e1
gm_over_id_mp1 = 7.250987e0
gm_over_id_m1 = 1.021994e1
mirrored_gain_margin_db = 4.934828e0
mirrored_supply_margin = 5.772334e-4
constant_gm_gain_margin_db = 7.471705e0
constant_gm_supply_margin = -1.498947e-3
constant_gm_supply = 3.051134e-5

[[bias_rc]]
name = "M1 gate"
coupling_units = 6
resistor_units = 5
capacitance_f = 1.299426e-12
resistance_ohm = 1.492475e4
time_constant_s = 1.939361e-8
divider_db = -4.327630e-1

[[bias_rc]]
name = "M1a gate"
coupling_units = 2
resistor_units = 15
capacitance_f = 4.316068e-13
resistance_ohm = 4.477425e4
time_constant_s = 1.932487e-8
divider_db = -4.019246e-1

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
capacitance_f = 2.603849e-12
resistance_ohm = 1.759920e3
time_constant_s = 4.582566e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MR2 gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 8.786559e-13
resistance_ohm = 2.535652e3
time_constant_s = 2.227965e-9
divider_db = 0.000000e0

[[bias_rc]]
name = "MRS gate"
coupling_units = 0
resistor_units = 0
capacitance_f = 1.298741e-12
resistance_ohm = 2.205831e3
time_constant_s = 2.864803e-9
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
i2a = 2.817918e-5
idd = 1.786238e-3
gain_db = 2.065347e1

[[bias_study]]
scheme = "mirrored IREF"
corner = "ss_hot"
i1 = 8.702309e-4
i2a = 2.615240e-5
idd = 1.922767e-3
gain_db = 1.693483e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "tt"
i1 = 7.970562e-4
i2a = 2.809929e-5
idd = 1.810381e-3
gain_db = 2.063678e1

[[bias_study]]
scheme = "constant-gm reference"
corner = "ss_hot"
i1 = 1.786726e-3
i2a = 4.766204e-5
idd = 3.998947e-3
gain_db = 1.947171e1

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
vds = 6.921730e-1
saturation = 1.121234e-1

[[headroom]]
device = "M3a"
corner = "ss_hot"
vdd = 1.62
vds = 1.332000e0
saturation = 4.340483e-1

[[headroom]]
device = "M3"
corner = "ss_hot"
vdd = 1.62
vds = 4.350753e-1
saturation = 3.847502e-1

[[corner]]
name = "tt"
vdd = 1.8
temp = 27
i_sw = 5.545695e-4
idd = 1.786238e-3
gm_total = 1.111529e-2
n_signal = 5.772102e0
gain_db = 2.065463e1
node_a_division_db = -1.241652e0
iip3_dbm = 1.023934e1
bw_hz = 3.168164e7
rl_ohm = 1.523808e3
n_eq19 = 6.000000e0
im2_suppression_db = -2.716109e2
gain_half_rl_db = 1.463403e1
n_error_two_m3a_fingers_dropped = -1.666667e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.556303e1
gm_2g4 = 8.603949e-3
gain_2g4_db = 1.843017e1
gain_2g4_without_cn_db = 1.774198e1
k_re = 1.088181e0
k_im = 7.205948e-2
cp2_f = 2.043674e-14
cancelled_share = 8.890536e-1
n_offset = 6.060721e0
im2_suppression_offset_db = -3.049429e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.180620e0
gamma = 1.836958e0
noise_eq23 = 1.123390e1
noise_eq24 = 5.471039e1
bias_i1 = 7.999396e-4
bias_i2a = 2.817918e-5
bias_gain_db = 2.065347e1
idd_spread = 2.252596e-3
gain_spread_db = 1.938313e1
vgs_m1 = 8.610269e-1
vgs_m1a = 6.836064e-1
v_out = 9.549423e-1
gm2_m1 = 2.271603e-2
im2_m1_held = 2.286447e-2
k_simulated_re = 1.087940e0
k_simulated_im = 6.838986e-2
k_held_re = 1.087940e0
k_held_im = 6.838986e-2
g_a_s = 7.553908e-3
c_a_f = 3.911443e-14
g_a_steered_s = 5.533265e-3
c_a_steered_f = 3.487388e-14
g_c_s = 2.100379e-4
c_c_f = 2.033361e-14
cgd_m4a_f = 1.031299e-16
gm_m3a_s = 1.212360e-3
g_a_fit_s = -1.752115e-4
c_a_fit_f = 1.748056e-15
gm_m1_s = 8.175955e-3
gm_m1a_s = 5.092314e-4
c_c_held_f = 2.317046e-15
pole_c_held_hz = -2.903528e10

[[corner]]
name = "ss_hot"
vdd = 1.62
temp = 125
i_sw = 5.886073e-4
idd = 1.922767e-3
gm_total = 9.084530e-3
n_signal = 5.545234e0
gain_db = 1.677987e1
node_a_division_db = -1.263516e0
iip3_dbm = 1.285996e1
bw_hz = 4.045079e7
rl_ohm = 1.193469e3
n_eq19 = 5.385739e0
im2_suppression_db = -1.885785e1
gain_half_rl_db = 1.075927e1
n_error_two_m3a_fingers_dropped = -7.162237e-2
im2_suppression_two_m3a_fingers_dropped_db = -2.289903e1
gm_2g4 = 6.985462e-3
gain_2g4_db = 1.449773e1
gain_2g4_without_cn_db = 1.365028e1
k_re = 1.090819e0
k_im = 6.840328e-2
cp2_f = 2.047074e-14
cancelled_share = 9.141283e-1
n_offset = 5.614746e0
im2_suppression_offset_db = -2.218327e1
damping_balanced = 1.000000e0
damping_steered = 1.000000e0
lo_bias = 1.200330e0
gamma = 1.920441e0
noise_eq23 = 1.425121e1
noise_eq24 = 6.896073e1
bias_i1 = 8.702309e-4
bias_i2a = 2.615240e-5
bias_gain_db = 1.693483e1
idd_spread = 2.430105e-3
gain_spread_db = 1.574435e1
vgs_m1 = 8.621166e-1
vgs_m1a = 6.656265e-1
v_out = 9.175156e-1
gm2_m1 = 1.425866e-2
im2_m1_held = 1.447395e-2
k_simulated_re = 1.088065e0
k_simulated_im = 8.430501e-2
k_held_re = 1.088065e0
k_held_im = 8.430501e-2
g_a_s = 6.550652e-3
c_a_f = 4.097837e-14
g_a_steered_s = 4.672826e-3
c_a_steered_f = 3.674432e-14
g_c_s = 1.756556e-4
c_c_f = 2.019943e-14
cgd_m4a_f = 2.713087e-16
gm_m3a_s = 9.740516e-4
g_a_fit_s = 7.594589e-4
c_a_fit_f = 5.672316e-15
gm_m1_s = 6.737814e-3
gm_m1a_s = 4.231952e-4
c_c_held_f = 2.325419e-15
pole_c_held_hz = -2.996480e10

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.661688e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_dc"
m3a_fingers = 1.224544e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "low_offset"
m3a_fingers = 1.830817e1

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 8.959467e0

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 6.691686e0

[[n_prediction]]
corner = "tt"
stage = "tile"
form = "whole"
m3a_fingers = 6.290867e0

[[n_prediction]]
corner = "tt"
stage = "summed_drain"
form = "whole"
m3a_fingers = 1.299384e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on"
m3a_fingers = 1.312517e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_dc"
m3a_fingers = 7.331037e0

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "low_offset"
m3a_fingers = 1.592405e1

[[n_prediction]]
corner = "ss_hot"
stage = "tile"
form = "lo_on_paper_sign"
m3a_fingers = 7.688665e0

[[n_prediction]]
corner = "ss_hot"
stage = "summed_drain"
form = "lo_on"
m3a_fingers = 5.910394e0
