# ngspice's figures for the decks of this fingerprint, written by
# `READINGS=write cargo test --release --locked --lib`.
deck = "9105b512560d2af0"

[high.ac]
auxiliary_dd_imag = 0.000000241619954371275
auxiliary_dd_real = 0.000001558223536844011
auxiliary_dg_imag = -0.0000002558042356581549
auxiliary_dg_real = 0.00003568065941238527
auxiliary_gd_imag = -0.0000001541723028674847
auxiliary_gd_real = -0.000000000002600681384684209
auxiliary_gg_imag = 0.000000690777410285925
auxiliary_gg_real = 0.00000000001213470955994652
balanced_imag = 0.000002077842257862191
balanced_real = 0.002119031218598869
diode_imag = 0.0000005589594404103745
diode_real = 0.00007691455330304992
frequency = 100000000.0
main_dd_imag = 0.0000005678573746849005
main_dd_real = 0.00003680297172249311
main_dg_imag = -0.0000006262890410908518
main_dg_real = 0.000409784594565302
main_gd_imag = -0.0000003200954193310142
main_gd_real = -0.000000000005558329864760028
main_gg_imag = 0.000001570066221465274
main_gg_real = 0.00000000003299800432230886
mirror_dd_imag = 0.00000009587118981929864
mirror_dd_real = 0.00001002916651858315
mirror_dg_imag = -0.0000002378917992760994
mirror_dg_real = 0.00008818299647879819
mirror_gd_imag = -0.000000005798720425957897
mirror_gd_real = 0.000000000004165907042056124
mirror_gg_imag = 0.0000006892916690653511
mirror_gg_real = 0.00000000003981195786977578
steered_imag = 0.00000163563382041398
steered_real = 0.001174069691579478

[high.noise]
frequency = 1000000000.0
onoise_spectrum = 0.000000000003566504602703679

[high.op]
balanced_left = 0.0002778046136279813
balanced_right = 0.0002778046136279813
lo_bias = 1.4915
main_gm = 0.0004177388254093293
mirror_gm = 0.00009116044824971658
noise_gds = 0.00003751732909391976
noise_gm = 0.0004177388254093293
noise_gmbs = 0.00007539754042537041
noise_id = 0.00004005149948160071
noise_vds = 0.2852634011848472
noise_vdseff = 0.1128244647301029
noise_vgs = 0.8596586005975208
steered_current = 0.0005556014511239257
top = 1.8

[high.sweep]
least = 0.000000000001102243296635663
most = 0.0005561562999238587

[low.ac]
auxiliary_dd_imag = 0.000000241619954371275
auxiliary_dd_real = 0.000001558223536844011
auxiliary_dg_imag = -0.0000002558042356581549
auxiliary_dg_real = 0.00003568065941238527
auxiliary_gd_imag = -0.0000001541723028674847
auxiliary_gd_real = -0.000000000002600681384684209
auxiliary_gg_imag = 0.000000690777410285925
auxiliary_gg_real = 0.00000000001213470955994652
balanced_imag = 0.000001107231371332571
balanced_real = 0.00000000002669873350180652
diode_imag = 0.0000005589594404103745
diode_real = 0.00007691455330304992
frequency = 100000000.0
main_dd_imag = 0.0000005678573746849005
main_dd_real = 0.00003680297172249311
main_dg_imag = -0.0000006262890410908518
main_dg_real = 0.000409784594565302
main_gd_imag = -0.0000003200954193310142
main_gd_real = -0.000000000005558329864760028
main_gg_imag = 0.000001570066221465274
main_gg_real = 0.00000000003299800432230886
mirror_dd_imag = 0.00000009587118981929864
mirror_dd_real = 0.00001002916651858315
mirror_dg_imag = -0.0000002378917992760994
mirror_dg_real = 0.00008818299647879819
mirror_gd_imag = -0.000000005798720425957897
mirror_gd_real = 0.000000000004165907042056124
mirror_gg_imag = 0.0000006892916690653511
mirror_gg_real = 0.00000000003981195786977578
steered_imag = 0.00000111386704238996
steered_real = 0.00000000006349572256869607

[low.noise]
frequency = 1000000000.0
onoise_spectrum = 0.000000000003566504602703679

[low.op]
balanced_left = 0.000000000001103339641872481
balanced_right = 0.000000000001103339641872481
lo_bias = 0.139783
main_gm = 0.0004177388254093293
mirror_gm = 0.00009116044824971658
noise_gds = 0.00003751732909391976
noise_gm = 0.0004177388254093293
noise_gmbs = 0.00007539754042537041
noise_id = 0.00004005149948160071
noise_vds = 0.2852634011848472
noise_vdseff = 0.1128244647301029
noise_vgs = 0.8596586005975208
steered_current = 0.000000000002206630711487634
top = 1.8

[low.sweep]
least = 0.000000000001102243296635663
most = 0.0005561562999238587
