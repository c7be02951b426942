# dp_p1_w2l0p5: PMOS pair, one row ABBA, 4 fingers a half of w 2 l 0.5 (the smallest PMOS pair), in an n-well ringed by ntap tied to vdd.
cirpave::diffpair name dp_p1_w2l0p5 device pfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB BB AA} dummies 1 guard ntap
