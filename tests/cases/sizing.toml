# A sizing record for the layout and netlist cases, written by `diode-mirror-sizer size`
# from the five-corner fits and kept here as it was written.

[operating_point]
corner = "tt"
overrides = []
i1 = 8.000000e-4
i2a = 2.021248e-5
n = 8.000000e0
n_eq9 = 8.107346e0
n_eq19 = 8.000000e0
n_eq7_summed_drain = 4.053673e0
rho = 2.048369e-1
m1_density_a_per_m = 2.000000e1
m1a_density_a_per_m = 2.021248e0
i_m3a = 2.564697e-4
i_sw = 5.435303e-4
v_a = 2.880000e-1
v_c = 9.186632e-1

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
vgs = 6.817238e-1
vds = 9.186632e-1
id = 2.021248e-5

[[device]]
name = "M2a"
model = "sky130_fd_pr__nfet_01v8"
fingers = 10
w = 1
l = 0.15
vgs = 6.817238e-1
vds = 9.186632e-1
id = 2.021248e-5

[[device]]
name = "M3a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.813368e-1
vds = 1.512000e0
id = 2.564697e-4

[[device]]
name = "M4a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 16
w = 1
l = 0.15
vgs = 8.813368e-1
vds = 1.512000e0
id = 2.564697e-4

[[device]]
name = "M5a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.813368e-1
vds = 8.813362e-1
id = 2.021248e-5

[[device]]
name = "M6a"
model = "sky130_fd_pr__pfet_01v8"
fingers = 2
w = 1
l = 0.15
vgs = 8.813368e-1
vds = 8.813362e-1
id = 2.021248e-5

[[device]]
name = "M3"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.378734e-1
vds = 8.166811e-1
id = 2.717651e-4

[[device]]
name = "M4"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.378734e-1
vds = 8.166811e-1
id = 2.717651e-4

[[device]]
name = "M5"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.378734e-1
vds = 8.166811e-1
id = 2.717651e-4

[[device]]
name = "M6"
model = "sky130_fd_pr__nfet_01v8"
fingers = 6
w = 2
l = 0.15
vgs = 8.378734e-1
vds = 8.166811e-1
id = 2.717651e-4

[load]
rl_series = 3
rl_parallel = 7
rl_unit_ohm = 2.999737e3
rl_cold_ohm = 1.506670e3
cl_units = 17
cl_unit_f = 2.060450e-13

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
vds = 6.516097e-1
saturation = 1.123609e-1

[[headroom]]
device = "M3a"
corner = "ss_hot"
vdd = 1.62
vds = 1.332000e0
saturation = 3.833419e-1

[[headroom]]
device = "M3"
corner = "ss_hot"
vdd = 1.62
vds = 4.493082e-1
saturation = 3.818512e-1

[[corner]]
name = "tt"
vdd = 1.8
temp = 27
i_sw = 5.435303e-4
idd = 1.640425e-3
gm_total = 1.120415e-2
n_signal = 8.273089e0
gain_db = 1.920438e1
node_a_division_db = -1.280028e0
iip3_dbm = 1.005936e1
bw_hz = 3.551803e7
rl_ohm = 1.279264e3
n_eq19 = 8.000000e0
im2_suppression_db = -2.867790e2
gain_half_rl_db = 1.318378e1
n_error_two_m3a_fingers_dropped = -1.250000e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.806180e1

[[corner]]
name = "ff_cold"
vdd = 1.98
temp = -40
i_sw = 4.612956e-4
idd = 1.640425e-3
gm_total = 1.346274e-2
n_signal = 8.811672e0
gain_db = 2.220955e1
node_a_division_db = -1.488565e0
iip3_dbm = 7.405146e0
bw_hz = 3.019572e7
rl_ohm = 1.504748e3
n_eq19 = 7.980534e0
im2_suppression_db = -5.225530e1
gain_half_rl_db = 1.618895e1
n_error_two_m3a_fingers_dropped = -1.228658e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.821138e1

[[corner]]
name = "ss_hot"
vdd = 1.62
temp = 125
i_sw = 5.858560e-4
idd = 1.640425e-3
gm_total = 9.114759e-3
n_signal = 7.830267e0
gain_db = 1.522918e1
node_a_division_db = -1.279228e0
iip3_dbm = 1.279486e1
bw_hz = 4.566413e7
rl_ohm = 9.950248e2
n_eq19 = 7.246908e0
im2_suppression_db = -1.966609e1
gain_half_rl_db = 9.208585e0
n_error_two_m3a_fingers_dropped = -3.407077e-2
im2_suppression_two_m3a_fingers_dropped_db = -2.935236e1

[[corner]]
name = "sf"
vdd = 1.8
temp = 27
i_sw = 5.530448e-4
idd = 1.640425e-3
gm_total = 1.114951e-2
n_signal = 8.076630e0
gain_db = 1.916193e1
node_a_division_db = -1.274296e0
iip3_dbm = 1.022871e1
bw_hz = 3.551803e7
rl_ohm = 1.279264e3
n_eq19 = 8.340256e0
im2_suppression_db = -2.778748e1
gain_half_rl_db = 1.314133e1
n_error_two_m3a_fingers_dropped = -1.606972e-1
im2_suppression_two_m3a_fingers_dropped_db = -1.587983e1

[[corner]]
name = "fs"
vdd = 1.8
temp = 27
i_sw = 5.357782e-4
idd = 1.640425e-3
gm_total = 1.123487e-2
n_signal = 8.424989e0
gain_db = 1.922817e1
node_a_division_db = -1.283489e0
iip3_dbm = 9.918458e0
bw_hz = 3.551803e7
rl_ohm = 1.279264e3
n_eq19 = 7.679072e0
im2_suppression_db = -2.757801e1
gain_half_rl_db = 1.320757e1
n_error_two_m3a_fingers_dropped = -8.843148e-2
im2_suppression_two_m3a_fingers_dropped_db = -2.106786e1
