# ngspice's figures for the decks of this fingerprint, written by
# `READINGS=write cargo test --release --locked --test sizing`.
deck = "388e26357b742c6f"

[bias]
id1 = 0.0008010299955646567
id2 = 0.00001960542454111994
id3 = 0.0002508950899369495
id4 = 0.00001960080116214166
id5 = 0.0002745457858893616
top = 1.8
