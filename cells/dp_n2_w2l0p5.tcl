# dp_n2_w2l0p5: NMOS pair, two rows in common centroid (AA BB over BB AA), 4 fingers a half of w 2 l 0.5.
cirpave::diffpair name dp_n2_w2l0p5 device nfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB / BB AA} dummies 1 guard ptap
