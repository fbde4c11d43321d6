* supply: average vdd current over six conversions at p = 5, with the sampler clocked
* timing for sources and control
.param tramp=10u tfirst=30u tconv=2u ttrack=500n tlead=20n tstop={tfirst+7*tconv+10n}
.csparam tramp=10u tfirst=30u tconv=2u ttrack=500n tlead=20n tstop={tfirst+7*tconv+10n}

* frontend and supply
xdut vout sample sel5 sel4 sel3 sel2 sel1 sel0 qe vdd vss frontend
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vqe qe vss 0

* sample, scaled to vdd
* Hold sample high through the ramp, so that Chold rises with the Q1 node. From an
* empty Chold ngspice stalled in the first track at ss_cold (timestep too small in QD).
vramp_track ramp_track 0 pwl(0 1 {tfirst-tlead} 1 {tfirst-tlead+1n} 0)
vsample sample_a ramp_track pulse(0 1 {tfirst+tconv-tlead-ttrack} 1n 1n {ttrack-1n} {tconv})
bsample sample 0 v=v(sample_a)*v(vdd)

* sequencer inputs, p = 5
* clk rises 20 ns after sample falls, so the sequencer never moves Q1 under a closing
* switch.
vclk clk early pulse(0 1 {tfirst} 1n 1n {tconv/2} {tconv})
vp0 p0 0 1
vp1 p1 0 0
vp2 p2 0 1
.include "$ROOT/benches/sequencer.inc"

* breakpoints at the unit window
vmark mark 0 pulse(0 1 {tfirst+tconv+1.3u} 1n 1n {150n-2n} {1})
rmark mark 0 1meg

* Break the step 10 ns ahead of every clk and track edge, because from a long step
* ngspice can stall on the edge (timestep too small at a track edge at tt).
vahead ahead 0 pulse(0 1 {tfirst-10n} 1n 1n {tconv-tlead-ttrack-2n} {tconv})
rahead ahead 0 1meg

* options of the ratio bench
.options method=gear reltol=1e-3 chgtol=1e-15 gmin=1e-15

* No .ic or .nodeset, because the core must start on the ramp by itself.
.tran 1n {tstop} 0 1u

.control
set num_threads=1
run
let finish = 0
let finish = time[length(time)-1]
if finish < tstop - 1n
  echo "supply: the run stopped at $&finish s"
  quit 1
end

* window averages
* Take the windows from the time vector, because $& passes only six digits.
set numdgt=12
let points = length(time)
let supply_charge = integ(i(vdd))
let unit_charge = integ(i(vqe))
let window_from = vector(2) * 0
let window_until = vector(2) * 0

* supply over conversions 1 to 6
let from = tfirst + tconv
let until = tfirst + 7 * tconv
let first = floor(mean(time lt from - 1p) * points + 0.5)
let last = floor(mean(time le until + 1p) * points + 0.5) - 1
if last <= first
  echo "supply: no time points in the supply window"
  quit 1
end
let window_from[0] = time[first]
let window_until[0] = time[last]
let idd_ua = -1e6 * (supply_charge[last] - supply_charge[first]) / (time[last] - time[first])

* qe before the first track
let from = tfirst + tconv + 1.3u
let until = from + 150n
let first = floor(mean(time lt from - 1p) * points + 0.5)
let last = floor(mean(time le until + 1p) * points + 0.5) - 1
if last <= first
  echo "supply: no time points in the unit window"
  quit 1
end
let window_from[1] = time[first]
let window_until[1] = time[last]
let iu_ua = 1e6 / 5 * (unit_charge[last] - unit_charge[first]) / (time[last] - time[first])

* window table by row
let number = vector(2) + 1
setscale number
print window_from window_until
setscale time

echo "idd_ua = $&idd_ua"
echo "iu_ua = $&iu_ua"
.endc
.end
