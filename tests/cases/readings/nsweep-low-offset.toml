# ngspice's figures for the decks of this fingerprint, written by
# `READINGS=write cargo test --release --locked --test nsweep`.
deck = "d32f5051721d38f2"

[m3a_0]
im2_im = 0.0000003360237683719
im2_re = -0.000000462489745776
node_a_mean = 0.2880000000001
