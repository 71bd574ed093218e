# ngspice's figures for the decks of this fingerprint, written by
# `READINGS=write cargo test --release --locked --lib`.
deck = "3bc9d579afb4117d"

gm_over_id = [8.716498875461347]
greatest = 0.003009751645406955
least = 0.0003160794569826431
mean = 0.0014076257407322824
nominal = 0.001312522895769663
sigma = 0.0005287151332058361
