cirpave::resistor name res_w5p73l8 w 5.73 l 8 guard ptap
