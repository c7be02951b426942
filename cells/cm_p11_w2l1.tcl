cirpave::mirror name cm_p11_w2l1 device pfet_g5v0d10v5 w 2 l 1 ratio {1 1} pattern interdigit dummies 1 guard ntap
