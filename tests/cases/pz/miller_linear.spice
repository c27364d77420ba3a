two-stage miller op-amp of linear elements, open-loop
.param cl=10p
vin in 0 dc 0 ac 1
g1 0 gate in 0 207u
r1 gate 0 1meg
c1 gate 0 1.5p
g2 out 0 gate 0 3m
r2 out 0 100k
cl out 0 {cl}
rz gate comp 5k
cc comp out 1.65p
.control
set filetype=ascii
ac dec 40 1 3e9
write ac.raw v(out)
pz in 0 out 0 vol pz
print all
.endc
.end
