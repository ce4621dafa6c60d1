raw reader case: an RC step written as a binary raw file
v1 a 0 pwl(0 0 1n 0 1.2n 1.8)
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran 10p 10n
write ramp.raw v(a) v(b)
quit
.endc
.end
