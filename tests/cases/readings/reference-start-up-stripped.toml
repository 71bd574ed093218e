# ngspice's figures for the decks of this fingerprint, written by
# `READINGS=write cargo test --release --locked --lib`.
deck = "872867bc6d72690a"

[ff_cold]
largest = 0.000000001901414550115055
settled = "never"

[ff_cold.op]
gm = 0.0000613699958346002
mirrored_gm = 0.00008049345610167336
output = 0.000006015042630246395
resistance = 17518.98429919479
supply = 0.00001800273990432144
vdd = 1.98

[fs]
largest = 0.000000001618607895284563
settled = "never"

[fs.op]
gm = 0.00006949125743428734
mirrored_gm = 0.00006971182396983644
output = 0.000009934657397561372
resistance = 14927.83032642193
supply = 0.00002985417883712843
vdd = 1.8

[sf]
largest = 0.000000001896181314395284
settled = "never"

[sf.op]
gm = 0.00006912184403897397
mirrored_gm = 0.00006905347472985507
output = 0.00001000333582157169
resistance = 14927.83313867704
supply = 0.00003009698133711602
vdd = 1.8

[ss_cold_low]
largest = 0.000000001651510171674087
settled = "never"

[ss_cold_low.op]
gm = 0.00005848494208213258
mirrored_gm = 0.00007897527380229725
output = 0.000005660637667931692
resistance = 17522.21859363226
supply = 0.00001716432797831818
vdd = 1.62

[ss_hot]
largest = 0.000000001439874939765384
settled = "never"

[ss_hot.op]
gm = 0.00008415453479607055
mirrored_gm = 0.00005839728867966795
output = 0.00002058463324427183
resistance = 11637.92947470549
supply = 0.00006226883181104786
vdd = 1.62

[tt]
largest = 0.000000001764443544396976
settled = "never"

[tt.op]
gm = 0.00006931149330440086
mirrored_gm = 0.00006939688256562502
output = 0.000009966041137836334
resistance = 14927.83166514066
supply = 0.00002996654906858159
vdd = 1.8
