* job: prints its figure, then exits 1
r1 a m 1k
r2 m 0 1k
v1 a 0 1
.control
op
let middle = v(m)
echo "middle = $&middle"
quit 1
.endc
.end
