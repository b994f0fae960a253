* Off-chip values of the stand-ins
.param ltank_value=4e-09
.param lf_value=3.885e-09
