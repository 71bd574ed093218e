# Listed misses of the N sweep. The sizer's cancellation model has no terms of the load
# and the outputs' swing, so the whole tile is held to the held-drain LO-on prediction.
[[miss]]
stage = "tile"
form = "whole"
corner = "tt"
why = "the held-drain prediction of 16.02 fingers lies about 11 fingers above the whole tile's crossing at 5.78 fingers, 13 dB deep, and the model lacks the load's terms"
