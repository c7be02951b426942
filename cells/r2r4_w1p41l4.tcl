cirpave::r2r name r2r4_w1p41l4 w 1.41 l 4 bits 4 dummies 1 guard ptap
