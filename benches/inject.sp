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
let finish = 0
let finish = time[length(time)-1]
if finish < 4.15u
  echo "inject: the run stopped at $&finish s"
  quit 1
end
meas tran settled find v(vbe) at=3.999u
meas tran held find v(vout) at=4.15u
let error = (held - settled) * 1e6

* pull-up edge margins
* a pull-up gate within 10 % of vdd is taken as off
foreach edge supply sample_rise late_rise gate_rise sample_fall late_fall gate_fall
  let $edge = -1
end
meas tran supply find v(vdd) at=3.25u
let threshold = 0.9 * supply
meas tran sample_rise when v(sample)=$&threshold rise=1 td=3.25u
meas tran late_rise when v(xdut.pullup_late)=$&threshold rise=1 td=3.25u
meas tran gate_rise when v(xdut.gate)=v(vbe) rise=1 td=3.25u
meas tran sample_fall when v(sample)=$&threshold fall=1 td=3.75u
meas tran late_fall when v(xdut.pullup_late)=$&threshold fall=1 td=3.75u
meas tran gate_fall when v(xdut.gate)=v(vout) fall=1 td=3.75u
* a failed measure leaves its value at -1
foreach edge supply sample_rise late_rise gate_rise sample_fall late_fall gate_fall
  if not ($edge > 0)
    echo "inject: no $edge"
    quit 1
  end
end

* the stack turns off with the earlier gate to rise and on with the later one to fall
let pullup_off = sample_rise
if late_rise < sample_rise
  let pullup_off = late_rise
end
let pullup_on = sample_fall
if late_fall > sample_fall
  let pullup_on = late_fall
end
let on_margin = (pullup_on - gate_fall) * 1e9
let off_margin = (gate_rise - pullup_off) * 1e9

echo "error_uv = $&error"
echo "pullup_on_margin_ns = $&on_margin"
echo "pullup_off_margin_ns = $&off_margin"
.endc
.end
