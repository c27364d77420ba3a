rc ladder
vin in 0 dc 0 ac 1
r1 in mid 1k
c1 mid 0 1n
r2 mid out 10k
c2 out 0 100p
.control
pz in 0 out 0 vol pz
print all
.endc
.end
