cirpave::resistor name res_w0p35l4 w 0.35 l 4 guard ptap
