# ngspice's currents in A for the deck of this name in tests/forms.rs, written by
# `READINGS=write cargo test --release --locked --test forms`.
deck = "5aeead1d56f21d0e"

[currents]
m1_merged = [8.010299955646116e-4]
m1_fingers = [8.010299955646567e-4]
m1_total_width = [8.010299899351703e-4]
m3a_merged = [2.508950899369443e-4]
m3a_fingers = [2.50895089936946e-4]
m3a_total_width = [2.508950699995835e-4]
m5a_merged = [1.960080116214079e-5]
m5a_fingers = [1.960080116213993e-5]
m5a_total_width = [1.960080027914399e-5]
m3_merged = [2.745457858893963e-4]
m3_fingers = [2.745457858893546e-4]
m3_total_width = [2.745457818337516e-4]
load_collapsed = [5.420776083716605e-4]
load_segments = [5.406915705435944e-4]
