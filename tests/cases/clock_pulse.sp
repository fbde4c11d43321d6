* clock charge: the sampler alone, its vdd current integrated over one track pulse against hold
xdut vin vout sample vdd vss sampler
vdd vdd 0 {vdd}
vss vss 0 0
vin vin 0 {vin}
rout vout 0 1g
vsample sample 0 pwl(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0 4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0)
.options method=gear

* The first pulse fills the hold node, and the second one is measured from 0.3 us
* ahead of it to 1.5 us after it.
.control
tran 1n 6.5u 0 10n
meas tran still avg i(vdd) from=3.9u to=4.2u
meas tran drawn integ i(vdd) from=4.2u to=6.5u
let charge = still * 2.3u - drawn
echo "charge_c = $&charge"
.endc
.end
