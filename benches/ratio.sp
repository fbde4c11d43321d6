* ratio: DEM-averaged Q1 current at p = 2, 3 and 5 against p = 1, with p interleaved
* The sampler holds throughout, so its track charge never enters the averages.
* timing, for the sources and for the control section
.param tstep=250n tfirst=10.02m settle=140n window=100n
.csparam tstep=250n tfirst=10.02m settle=140n window=100n

xdut vout sample sel5 sel4 sel3 sel2 sel1 sel0 qe vdd vss frontend
vdd vdd 0 pwl(0 0 10m {vdd})
vss vss 0 0
vqe qe vss 0
vsample sample 0 0

* sequencer inputs, 0 V to 1 V. From tfirst p goes 5 (unmeasured), then 1 2 3 5 six
* times, changing half a step before each edge.
vclk clk early pulse(0 1 {tfirst} 1n 1n {tstep/2} {tstep})
vp0 p0 0 pulse(1 0 {tfirst+1.5*tstep} 1n 1n {tstep-1n} {4*tstep})
vp1 p1 0 pulse(0 1 {tfirst+1.5*tstep} 1n 1n {2*tstep-1n} {4*tstep})
vp2 p2 0 pulse(1 0 {tfirst+0.5*tstep} 1n 1n {3*tstep-1n} {4*tstep})
.include "$ROOT/benches/sequencer.inc"

* Breakpoints at both ends of every averaging window, so each holds time points
vmark mark 0 pulse(0 1 {tfirst+tstep+settle} 1n 1n {window-2n} {tstep})
rmark mark 0 1meg

* A breakpoint 10 ns ahead of every clk edge. After the ramp the step has grown to
* 10 us, and from there ngspice can stall on the first steering edge (timestep too
* small in QD, seen at ss_cold).
vahead ahead 0 pulse(0 1 {tfirst-10n} 1n 1n 5n {tstep})
rahead ahead 0 1meg

* Gear integration runs through the NaN that the npn13G2's self-heating node gives
* at sub-femtoampere currents when cold. The figures are averages of microamperes
* over 100 ns, which reltol 1e-3 moves by under 0.001 % against 1e-4 (ss_cold,
* nominal) in two thirds of the time. With the default gmin a dead core stalled
* ngspice on the ramp at ss_cold (timestep too small in QD), and 1e-15 runs through.
.options method=gear reltol=1e-3 chgtol=1e-15 gmin=1e-15

.control
set num_threads=1
* no .ic or .nodeset: the core must start on the ramp by itself
tran 1n 10.02626m 0 10u
let finish = 0
let finish = time[length(time)-1]
if finish < 10.0262m
  echo "ratio: the run stopped at $&finish s"
  quit 1
end

* step averages, summed by p in the order 1 2 3 5
let sums = vector(4) * 0
let step = 1
while step <= 24
  let from = tfirst + step * tstep + settle
  let until = from + window
  meas tran qe_step$&step avg i(vqe) from=$&from to=$&until
  let slot = (step - 1) % 4
  let sums[slot] = sums[slot] + qe_step$&step
  if step = 1
    let iu_ua = qe_step1 * 1e6
  end
  let step = step + 1
end

* a dead core must print its figures and fail, so the p = 1 mean never divides by zero
let unit = max(sums[0], 1e-18)
let error_p2_pct = 100 * (sums[1] / (2 * unit) - 1)
let error_p3_pct = 100 * (sums[2] / (3 * unit) - 1)
let error_p5_pct = 100 * (sums[3] / (5 * unit) - 1)
echo "iu_ua = $&iu_ua"
echo "error_p2_pct = $&error_p2_pct"
echo "error_p3_pct = $&error_p3_pct"
echo "error_p5_pct = $&error_p5_pct"
.endc
.end
