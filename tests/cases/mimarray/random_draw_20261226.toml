# ----------------------------------------------------------------------------
# random_draw_20261226.toml   narrow MIM array that broke m5.2
# ----------------------------------------------------------------------------

# Drawn by a random legal draw at review, seed 20261226. Before the strap
# offset was snapped once per array, the straps of the last column sat
# 1.595 um from their neighbours, 8 places, one a row.

seed = 20261226
name = "mim6x2_w1p105_l2p935_g3_4_5_r1"

[parameters]
w       = 1.105
l       = 2.935
rows    = 6
columns = 2
groups  = [[3, "TA", "BA"], [4, "TB", "BB"], [5, "TC", "BC"]]
ring    = 1
dummy   = "D"
