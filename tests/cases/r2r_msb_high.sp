* Inverse R-2R divider of ideal resistors, its MSB branch high by eps (tests/tools/test_dnl.py)
.param r=10k eps=0.01
Iref 0 n1 100u
Vcode code 0 0

* ladder
R1 n1 n2 {r}
R2 n2 n3 {r}
R3 n3 n4 {r}
R4 n4 n5 {r}
R5 n5 n6 {r}
R6 n6 n7 {r}
R7 n7 n8 {r}
RT n8 0 {2*r}

* branches, the MSB's high by eps
RB1 n1 b1 {2*r*(1+eps)}
RB2 n2 b2 {2*r}
RB3 n3 b3 {2*r}
RB4 n4 b4 {2*r}
RB5 n5 b5 {2*r}
RB6 n6 b6 {2*r}
RB7 n7 b7 {2*r}
RB8 n8 b8 {2*r}
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VB5 b5 0 0
VB6 b6 0 0
VB7 b7 0 0
VB8 b8 0 0

* Each branch ends on a 0 V source at the outputs' common voltage, and a behavioural
* source copies its current to outp when bit k of the swept code is 1.
Vout outp 0 0
BP1 0 outp I = i(VB1) * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
BP2 0 outp I = i(VB2) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
BP3 0 outp I = i(VB3) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BP4 0 outp I = i(VB4) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BP5 0 outp I = i(VB5) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BP6 0 outp I = i(VB6) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BP7 0 outp I = i(VB7) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BP8 0 outp I = i(VB8) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))

.control
dc Vcode 0 255 1
let iout = i(Vout)
wrdata r2r_iout.dat iout
.endc
.end
