# Block 1's reference transconductor as obtau.analysis.hand.pair(FilterDesign()) returned it
# (ngspice 45, sky130A tt, 27 C), recorded so that the block-3 hand-analysis tests run without ngspice.
# `make block3` re-simulates it; these are inputs to the arithmetic under test, not figures it asserts.
i_dev = 1.73691818e-05
gm = 0.000136945022
gm_per_itot = 3.942184023889945
hd3_dbc = -55.33768045725341
k3 = 0.17104720309188717
n = 0.2510494433583292
vs = 0.0237807918
vcm = 0.72
vp = 0.1
l = 0.5
w = 2.0
w_deg = 4.0
l_deg = 1.0
