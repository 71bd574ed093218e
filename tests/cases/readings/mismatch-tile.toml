# ngspice's figures for the decks of this fingerprint, written by
# `READINGS=write cargo test --release --locked --lib`.
deck = "b3fe94563f2b2fc9"

gm_over_id = [12.79021670727525, 9.626620027429093, 15.10883455717043]
greatest = 0.0004264336132170296
least = 0.0001499135982280901
mean = 0.00026434645592310997
nominal = 0.0002571729707494773
sigma = 0.00004602163426622729
