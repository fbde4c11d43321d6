* inject: held error of the sampler alone, fed by a Q1 diode at one unit current
xdut vbe vout sample vdd vss sampler
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
iunit vdd vbe 6u
xq1 vbe vbe vss vss npn13G2 Nx=1
* a long first track fills the empty hold capacitor and is not measured
vsample sample 0 pwl(0 0 200n 0 201n {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0)

.control
set num_threads=1
* the run starts from the unpowered state (every node at 0 V), as vdd ramps from zero
tran 1n 4.2u uic
meas tran settled find v(vbe) at=3.999u
meas tran held find v(vout) at=4.15u
let error = (held - settled) * 1e6
echo "error_uv = $&error"
.endc
.end
