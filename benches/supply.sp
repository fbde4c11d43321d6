* supply: average vdd current over six conversions at p = 5, with the sampler clocked
* Each 2 us conversion starts at a DEM edge and ends with a 500 ns track. clk rises
* 20 ns after sample falls, so the sequencer never moves Q1 under a closing switch.
* timing, for the sources and for the control section
.param tconv=2u ttrack=500n tlead=20n tfirst=10.02m
.csparam tconv=2u ttrack=500n tlead=20n tfirst=10.02m

xdut vout sample sel5 sel4 sel3 sel2 sel1 sel0 qe vdd vss frontend
vdd vdd 0 pwl(0 0 10m {vdd})
vss vss 0 0
vqe qe vss 0

* sample, 0 V to 1 V before it is scaled to vdd. It stays high through the ramp, so
* Chold rises with the Q1 node and the first track does not start from 0 V. From an
* empty Chold ngspice stalled in that track at ss_cold (timestep too small in QD).
vramp_track ramp_track 0 pwl(0 1 {tfirst-tlead} 1 {tfirst-tlead+1n} 0)
vsample sample_a ramp_track pulse(0 1 {tfirst+tconv-tlead-ttrack} 1n 1n {ttrack-1n} {tconv})
bsample sample 0 v=v(sample_a)*v(vdd)

* sequencer inputs, 0 V to 1 V, with p = 5 throughout
vclk clk early pulse(0 1 {tfirst} 1n 1n {tconv/2} {tconv})
vp0 p0 0 1
vp1 p1 0 0
vp2 p2 0 1
.include "$ROOT/benches/sequencer.inc"

* Breakpoints around the qe window of the first measured conversion, before its track
vmark mark 0 pulse(0 1 {tfirst+tconv+1.3u} 1n 1n {150n-2n} {1})
rmark mark 0 1meg

* A breakpoint 10 ns ahead of every clk edge and every track edge. After the ramp or
* the hold the step has grown to 10 us or 150 ns, and from there ngspice can stall on
* the edge (timestep too small, seen at a track edge at tt).
vahead ahead 0 pulse(0 1 {tfirst-10n} 1n 1n {tconv-tlead-ttrack-2n} {tconv})
rahead ahead 0 1meg

* Gear integration, reltol and gmin as in the ratio bench
.options method=gear reltol=1e-3 chgtol=1e-15 gmin=1e-15

.control
set num_threads=1
* no .ic or .nodeset: the core must start on the ramp by itself
tran 1n 10.03401m 0 10u
let finish = 0
let finish = time[length(time)-1]
if finish < 10.034m
  echo "supply: the run stopped at $&finish s"
  quit 1
end

* conversions 1 to 6, from DEM edge to DEM edge
let from = tfirst + tconv
let until = tfirst + 7 * tconv
meas tran supply avg i(vdd) from=$&from to=$&until
let from = tfirst + tconv + 1.3u
let until = from + 150n
meas tran unit avg i(vqe) from=$&from to=$&until

let idd_ua = -supply * 1e6
let iu_ua = unit * 1e6 / 5
echo "idd_ua = $&idd_ua"
echo "iu_ua = $&iu_ua"
.endc
.end
