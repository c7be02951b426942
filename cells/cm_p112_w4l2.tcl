cirpave::mirror name cm_p112_w4l2 device pfet_g5v0d10v5 w 4 l 2 ratio {1 1 2} pattern interdigit dummies 2 guard ntap
