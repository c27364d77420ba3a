floating node between two capacitors
v1 top 0 1
r1 top 0 1k
c1 top mid 1p
c2 mid 0 1p
.control
op
let vmid = v(mid)
print vmid >> results.txt
.endc
.end
