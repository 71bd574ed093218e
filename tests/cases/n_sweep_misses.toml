# Sweeps of `make test` that fail, printed as misses without failing it.

[[miss]]
stage = "summed_drain"
form = "lo_on"
corner = "tt"
why = "the convergence run at the null reads 0.61 dB above the sweep. At 9 fingers the reading's magnitude is 1.62e-8 A at T_LO/32, 1.74e-8 A at T_LO/64 and 1.40e-8 A at T_LO/128 with the same tolerances, so tightening the step does not converge it"
