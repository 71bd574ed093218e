# ngspice's currents in A for the deck of this name in tests/forms.rs, written by
# `READINGS=write cargo test --release --locked --test forms`.
deck = "fe9460cdbe975e6e"

[currents]
m1_merged = [1.265849790057144e-3]
m1_fingers = [1.265849790057172e-3]
m1_total_width = [1.144621075971769e-3]
m3a_merged = [1.340963393319274e-4]
m3a_fingers = [1.340963393319256e-4]
m3a_total_width = [1.640706925503457e-4]
m5a_merged = [8.501563515621487e-6]
m5a_fingers = [8.501563515622354e-6]
m5a_total_width = [9.923055205080314e-6]
m3_merged = [4.327469405900897e-4]
m3_fingers = [4.327469405900966e-4]
m3_total_width = [3.960275456639517e-4]
load_collapsed = [5.420776083716605e-4]
load_segments = [5.406915705435944e-4]
