# ngspice's currents in A for the deck of this name in tests/forms.rs, written by
# `READINGS=write cargo test --release --locked --test forms`.
deck = "2c55ed5f3fdf0a2e"

[currents]
m1_merged = [4.512321755190118e-4]
m1_fingers = [4.512321755190292e-4]
m1_total_width = [5.241167916182343e-4]
m3a_merged = [3.89417033903109e-4]
m3a_fingers = [3.894170339031073e-4]
m3a_total_width = [3.488374459400465e-4]
m5a_merged = [3.434019124910672e-5]
m5a_fingers = [3.434019124910759e-5]
m5a_total_width = [3.18687061449021e-5]
m3_merged = [1.562152359820546e-4]
m3_fingers = [1.562152359820095e-4]
m3_total_width = [1.778913794255321e-4]
load_collapsed = [5.420776083716605e-4]
load_segments = [5.406915705435944e-4]
