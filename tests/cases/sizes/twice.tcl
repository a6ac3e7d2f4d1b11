# written for the sizes reader tests
l_um 0.13
l_um 0.15
