# dp_n1_w2l0p5: NMOS pair, one row ABBA, 4 fingers a half of w 2 l 0.5 (the smallest pair: least gate capacitance for a fast fold).
cirpave::diffpair name dp_n1_w2l0p5 device nfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB BB AA} dummies 1 guard ptap
