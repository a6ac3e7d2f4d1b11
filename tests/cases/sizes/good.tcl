# written for the sizes reader tests
l_um 0.13
input_w_um 8.0
