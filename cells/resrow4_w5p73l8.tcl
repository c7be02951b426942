cirpave::resrow name resrow4_w5p73l8 w 5.73 l 8 n 4 dummies 1 guard ptap
