cirpave::diffpair name dp_p2_w2l1 device pfet_g5v0d10v5 w 2 l 1 pattern {AA BB / BB AA} dummies 2 guard ntap
