# ngspice's currents in A for the deck of this name in tests/forms.rs, written by
# `READINGS=write cargo test --release --locked --test forms`.
deck = "e1f0ff8efc752f97"

[currents]
m1_merged = [7.94535721188927e-4]
m1_fingers = [7.945357211889582e-4]
m1_total_width = [8.408256376881418e-4]
m3a_merged = [3.475940915866928e-4]
m3a_fingers = [3.475940915866932e-4]
m3a_total_width = [3.574906356497111e-4]
m5a_merged = [3.335243963452101e-5]
m5a_fingers = [3.335243963452101e-5]
m5a_total_width = [3.395674301617715e-5]
m3_merged = [2.596887439592077e-4]
m3_fingers = [2.596887439592147e-4]
m3_total_width = [2.733162603492101e-4]
load_collapsed = [5.441601836590759e-4]
load_segments = [5.425600333860692e-4]
