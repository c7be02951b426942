# dp_n2_w4l1: NMOS pair, two rows in common centroid (AA BB over BB AA), 4 fingers a half of w 4 l 1, cancelling gradients in x and y.
cirpave::diffpair name dp_n2_w4l1 device nfet_g5v0d10v5 w 4 l 1 pattern {AA BB / BB AA} dummies 1 guard ptap
