# written by tests/cases/beta/make_cases.tcl (good)

beta 0.6667
trim_bits 3
# beta of the drawn array at each trim code
beta_trim_0 0.7662
beta_trim_1 0.7501
beta_trim_2 0.7347
beta_trim_3 0.7200
beta_trim_4 0.7059
beta_trim_5 0.6923
beta_trim_6 0.6791
beta_trim_7 0.6665
