* job: alters a device that is not there, after which it still prints and exits 0
r1 a m 1k
r2 m 0 1k
v1 a 0 1
.control
op
alter r9 resistance = 5
let middle = v(m)
echo "middle = $&middle"
.endc
.end
