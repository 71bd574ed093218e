# ngspice's figures for the decks of this fingerprint, written by
# `READINGS=write cargo test --release --locked --test comparisons`.
deck = "be6c323da1a12039"

[op]
capbd_xm3 = 0.000000000000001552874567836546
capbd_xm5 = 0.000000000000001552874567836546
cdd_xm3 = -0.00000000000000001002423087914919
cdd_xm5 = -0.00000000000000001002423087914995
cgdo_xm3 = 0.000000000000002955762
cgdo_xm5 = 0.000000000000002955762
id_xm1 = 0.0007738389102674604
id_xm1a = 0.00001704644363753761
id_xm2 = 0.0007738389102674719
id_xm2a = 0.00001704644363753884
id_xm3 = 0.0002728381465398483
id_xm5 = 0.0002728381465397998
id_xmb1 = 0.000009881792242908262
id_xmr1 = 0.00005883047696215002
id_xmr2 = 0.00001970665670011736
id_xmrx = 0.0000387880132569854
outp = 1.095358550492409
poly = 0.00000000000000564823014
supply = 0.001708977731642067
vdd = 1.8
