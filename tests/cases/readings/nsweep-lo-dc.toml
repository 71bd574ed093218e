# ngspice's figures for the decks of this fingerprint, written by
# `READINGS=write cargo test --release --locked --test nsweep`.
deck = "224ea45da6d11ec1"

[m3a_0]
im2_im = -0.000000226130814426
im2_re = -0.000000307171597634
node_a_mean = 0.2569153580662

[m3a_16]
im2_im = -0.000000034702843435
im2_re = 0.000000003316113835096
node_a_mean = 0.2880153305707
