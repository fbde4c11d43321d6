* job: divider that prints its middle
r1 a m 1k
r2 m 0 1k
v1 a 0 1
.control
op
let middle = v(m)
echo "middle = $&middle"
.endc
.end
