* job: prints its figure's name with no number
r1 a m 1k
r2 m 0 1k
v1 a 0 1
.control
op
echo "middle = "
.endc
.end
