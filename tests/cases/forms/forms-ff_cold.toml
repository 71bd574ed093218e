# ngspice's currents in A for the deck of this name in tests/forms.rs, written by
# `READINGS=write cargo test --release --locked --test forms`.
deck = "ed3ac0d4b31d844e"

[currents]
m1_merged = [8.965286933015071e-4]
m1_fingers = [8.965286933015036e-4]
m1_total_width = [8.301213790578021e-4]
m3a_merged = [2.298492835946034e-4]
m3a_fingers = [2.298492835946099e-4]
m3a_total_width = [2.198092832079446e-4]
m5a_merged = [1.34218985959559e-5]
m5a_fingers = [1.34218985959559e-5]
m5a_total_width = [1.290873995356441e-5]
m3_merged = [3.282407558946876e-4]
m3_fingers = [3.282407558946529e-4]
m3_total_width = [3.074504986124993e-4]
load_collapsed = [5.424505653033596e-4]
load_segments = [5.410322733992584e-4]
