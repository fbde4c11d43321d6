* startup: unit current into qe and vdd current, 100 us after a 10 ms supply ramp
* sel[0] rides on vdd and the other units go to the dump
xdut vbe 0 0 0 0 0 vdd qe vdd vss bias
vdd vdd 0 pwl(0 0 10m {vdd})
vss vss 0 0
vqe qe vss 0

* The npn13G2's self-heating node gives NaN at sub-femtoampere currents when cold,
* which stops the trapezoidal rule part way up the ramp; gear integration runs through.
.options method=gear

.control
set num_threads=1
* no .ic or .nodeset: the core must leave its zero-current state on its own
tran 1n 10.1m 0 10u
let finish = 0
let finish = time[length(time)-1]
if finish < 10.09m
  echo "startup: the run stopped at $&finish s"
  quit 1
end
meas tran unit find i(vqe) at=10.1m
meas tran supply find i(vdd) at=10.1m
let iu_ua = unit * 1e6
let idd_ua = -supply * 1e6
echo "iu_ua = $&iu_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
