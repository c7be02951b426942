cirpave::diffpair name dps_p2_w4l1 device pfet_g5v0d10v5 w 4 l 1 pattern {AA BB / BB AA} dummies 2 source split guard ntap
