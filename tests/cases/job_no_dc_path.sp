* job: a current source into a capacitor, which no operating point can solve
i1 0 a 1u
c1 a 0 1p
r1 m 0 1k
v1 m 0 0.5
.control
op
let middle = v(m)
echo "middle = $&middle"
.endc
.end
