* rc
v1 a 0 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.end
