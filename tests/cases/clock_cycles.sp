* clock charge: the sampler alone clocked at 2 us, its vdd current against hold
xdut vin vout sample vdd vss sampler
vdd vdd 0 {vdd}
vss vss 0 0
vin vin 0 {vin}
rout vout 0 1g
vsample sample 0 pulse(0 {vdd} 1.5u 1n 1n 499n 2u)
.options method=gear

.control
tran 1n 8.5u 0 10n
meas tran clocked avg i(vdd) from=2.5u to=8.5u
meas tran still avg i(vdd) from=2.3u to=2.45u
let charge = (still - clocked) * 2u
echo "charge_c = $&charge"
.endc
.end
