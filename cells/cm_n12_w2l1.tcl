cirpave::mirror name cm_n12_w2l1 device nfet_g5v0d10v5 w 2 l 1 ratio {1 2} pattern interdigit dummies 1 guard ptap
