* device_voltages: largest voltages across the sampler's devices, ff_cold, Q1 at 5 uA
* Run by hand after a signoff run, which leaves the extracted netlist; the paths assume PDK_ROOT=/opt/pdk
*   cd studies && ngspice -b device_voltages.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.option reltol=1e-4 chgtol=1e-17
.temp -40
.param vdd=1.32
.include ../build/signoff/frontend/netlists/sampler.spice

xdut vbe vout sample vdd vss sampler
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
iunit vdd vbe 5u
xq1 vbe vbe vss vss npn13G2 Nx=1
vsample sample 0 pwl(0 0 200n 0 201n {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0)

.control
set num_threads=1
tran 0.2n 4.2u uic

* after the first pass, from the second track on
let gate_vin = v(xdut.gate) - v(vbe)
let gate_vout = v(xdut.gate) - v(vout)
let gate_middle = v(xdut.gate) - v(xdut.middle)
let middle_vout = v(xdut.middle) - v(vout)
let boost = v(xdut.boost_top) - v(xdut.boost_bottom)
let boost_top = v(xdut.boost_top)
meas tran gate_vin_max max gate_vin from=3.4u to=4.2u
meas tran gate_vout_max max gate_vout from=3.4u to=4.2u
meas tran gate_middle_max max gate_middle from=3.4u to=4.2u
meas tran middle_vout_max max middle_vout from=3.4u to=4.2u
meas tran boost_max max boost from=3.4u to=4.2u
meas tran boost_top_max max boost_top from=3.4u to=4.2u

* first track after power-up, Chold empty
meas tran first_gate_vout_max max gate_vout from=0.2u to=2u
meas tran first_gate_middle_max max gate_middle from=0.2u to=2u
.endc
.end
