# dp_n1_w4l1: NMOS pair, one row ABBA, 4 fingers a half of w 4 l 1 (longer gates for lower offset: sigma(Vt) falls as 1/sqrt(W L)).
cirpave::diffpair name dp_n1_w4l1 device nfet_g5v0d10v5 w 4 l 1 pattern {AA BB BB AA} dummies 1 guard ptap
