* job: reads a vector that is not there, which ngspice only warns about, and exits 0
r1 a m 1k
r2 m 0 1k
v1 a 0 1
.control
op
let broken = nosuchvector * 2
let middle = v(m)
echo "middle = $&middle"
.endc
.end
