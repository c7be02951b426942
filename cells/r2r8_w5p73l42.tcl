cirpave::r2r name r2r8_w5p73l42 w 5.73 l 42 bits 8 dummies 1 guard ptap
