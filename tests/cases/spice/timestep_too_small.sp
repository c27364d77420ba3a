behavioural source with no solution past 0.5 V
v1 in 0 pulse(0 1 10n 1n 1n 10n 40n)
b1 out 0 v = v(out) > 0.5 ? 0 : v(in)
r1 out 0 1k
.control
tran 1n 100n
op
let vout = v(out)
print vout >> results.txt
.endc
.end
