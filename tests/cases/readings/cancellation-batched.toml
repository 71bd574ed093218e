# ngspice's figures for the decks of this fingerprint, written by
# `READINGS=write cargo test --release --locked --lib`.
deck = "7347a48945ea74c3"

[bare.m3a_0]
LoDc = [0.015254354631590767, -0.0000006147051325715717]
LoOn = [0.01667801405173906, -0.0000006102270425947144]
LowOffset = [0.022866710405527648, -0.0]
PaperSign = [0.01667801405173906, -0.0000006102270425947144]
SummedDrain = [0.016714810902386194, -0.0000005309455012465667]
Whole = [0.0035089254461865968, -0.0012292667657806307]
WholeSummed = [0.010537512127747504, -0.0005568491280788873]

[both.m3a_0]
LoDc = [0.015254354631619471, -0.0000006147051325656831]
LoOn = [0.01667801405171273, -0.000000610227042613638]
LowOffset = [0.02286671040559855, -0.0]
PaperSign = [0.01667801405171273, -0.000000610227042613638]
SummedDrain = [0.01671481090275873, -0.0000005309455011284931]
Whole = [0.003508925447390768, -0.0012292667657231712]
WholeSummed = [0.010537512128180108, -0.00055684912805684]

[both.m3a_16]
LoDc = [0.0005920454634283853, 0.000001193122063362036]
LoOn = [0.004163671932591428, 0.000001920297910201923]
LowOffset = [0.007657388164465263, 0.00001990122026808088]
PaperSign = [-0.009155650652558312, -0.000005081493147690242]
SummedDrain = [-0.012371490862356015, 0.00000001855417556212253]
Whole = [-0.017127966581303253, -0.0021568460084357075]
WholeSummed = [-0.019278174581511386, -0.0008257074002128348]

[mirrored.m3a_16]
LoDc = [0.0005920454639247591, 0.0000011931220634483487]
LoOn = [0.004163671933805863, 0.000001920297910533298]
LowOffset = [0.007657388159909124, 0.00001990122025666846]
PaperSign = [-0.009155650650957445, -0.000005081493147171349]
SummedDrain = [-0.012371490862447801, 0.000000018554175574233302]
Whole = [-0.017127966583496714, -0.002156846008448306]
WholeSummed = [-0.019278174581511515, -0.00082570740021286]
