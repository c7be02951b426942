cirpave::diffpair name dp_n2_w2l0p5 device nfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB / BB AA} dummies 1 guard ptap
