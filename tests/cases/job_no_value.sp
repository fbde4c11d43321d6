* job: runs cleanly and prints no figure
r1 a m 1k
r2 m 0 1k
v1 a 0 1
.control
op
.endc
.end
