* Off-macro filter inductor of the loss tests, as the sizing writes it
.param lf_value=3.885e-09
