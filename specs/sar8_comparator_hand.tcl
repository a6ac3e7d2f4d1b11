# comparator sizes from the hand calculation of doc/comparator.md
# widths are totals over all fingers, in um
l_um        0.13
tail_w_um   12.0
tail_ng     4
input_w_um  12.0
input_ng    4
dummy_w_um  1.0
dummy_ng    1
latchn_w_um 2.0
latchn_ng   2
latchp_w_um 0.5
latchp_ng   1
resetl_w_um 1.5
resetl_ng   1
resetx_w_um 1.0
resetx_ng   1
invn_w_um   0.5
invn_ng     1
invp_w_um   2.0
invp_ng     2

# hand figures of doc/comparator.md at tt and 27 C
hand_noise_uv 384
hand_tint_ps  55
