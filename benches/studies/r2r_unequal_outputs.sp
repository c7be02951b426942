* Study (review row R4): an inverse R-2R divider whose two outputs sit at unequal voltages
* Iref 20 uA puts 0.2 V across the divider. outp sits 64 LSB of 0.18 mV above outn.
.param R=10k dv=11.5m
Iref 0 n1 20u
VP outp 0 {1.0+dv}
VN outn 0 1.0
R1 n1 n2 {R}
R2 n2 n3 {R}
R3 n3 n4 {R}
R4 n4 n5 {R}
R5 n5 n6 {R}
R6 n6 n7 {R}
R7 n7 n8 {R}
* code 192: D1 and D2 to outp
B1 n1 outp I = v(n1,outp)/(2*R)
B2 n2 outp I = v(n2,outp)/(2*R)
B3 n3 outn I = v(n3,outn)/(2*R)
B4 n4 outn I = v(n4,outn)/(2*R)
B5 n5 outn I = v(n5,outn)/(2*R)
B6 n6 outn I = v(n6,outn)/(2*R)
B7 n7 outn I = v(n7,outn)/(2*R)
B8 n8 outn I = v(n8,outn)/(2*R)
Bt n8 outn I = v(n8,outn)/(2*R)
.control
op
let ip = i(VP)
let e1 = 256*ip/20u - 192
echo eq1_error_lsb = $&e1
alterparam dv=0
reset
op
let ip0 = i(VP)
let e0 = 256*ip0/20u - 192
echo eq1_error_lsb_equal_outputs = $&e0
.endc
.end
