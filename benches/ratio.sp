* ratio: DEM-averaged Q1 current at p = 2, 3 and 5 against p = 1, with p interleaved
* timing for sources and control
.param tramp=10u tfirst=30u tstep=2u window=100n tstop={tfirst+25*tstep+10n}
.csparam tramp=10u tfirst=30u tstep=2u window=100n tstop={tfirst+25*tstep+10n}

* frontend, sampler held throughout
xdut vout sample sel5 sel4 sel3 sel2 sel1 sel0 qe vdd vss frontend
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vqe qe vss 0
vsample sample 0 0

* sequencer inputs, 1 V logic
* p is 5 for the unmeasured step, then 1 2 3 5 six times, and each change comes half
* a step ahead of its clk edge.
vclk clk early pulse(0 1 {tfirst} 1n 1n {tstep/2} {tstep})
vp0 p0 0 pulse(1 0 {tfirst+1.5*tstep} 1n 1n {tstep-1n} {4*tstep})
vp1 p1 0 pulse(0 1 {tfirst+1.5*tstep} 1n 1n {2*tstep-1n} {4*tstep})
vp2 p2 0 pulse(1 0 {tfirst+0.5*tstep} 1n 1n {3*tstep-1n} {4*tstep})
.include "$ROOT/benches/sequencer.inc"

* breakpoints at window ends
vmark mark 0 pulse(0 1 {tfirst+2*tstep-window} 1n 1n {window-2n} {tstep})
rmark mark 0 1meg

* Break the step 10 ns ahead of every clk edge, because from a long step ngspice can
* stall on the steering edge (timestep too small in QD at ss_cold).
vahead ahead 0 pulse(0 1 {tfirst-10n} 1n 1n 5n {tstep})
rahead ahead 0 1meg

* Gear runs through the npn13G2's self-heating NaN at sub-fA currents when cold.
* reltol 1e-3 saves run time and moves the 100 ns averages by under 0.001 %.
* gmin 1e-15 lets a dead core run to the end at ss_cold.
.options method=gear reltol=1e-3 chgtol=1e-15 gmin=1e-15

* No .ic or .nodeset, because the core must start on the ramp by itself.
.tran 1n {tstop} 0 1u

.control
set num_threads=1
run
let finish = 0
let finish = time[length(time)-1]
if finish < tstop - 1n
  echo "ratio: the run stopped at $&finish s"
  quit 1
end

* window averages of qe
* Take every window from the time vector, because $& passes only six digits (a 100 ns
* grid at 10 ms).
set numdgt=12
let points = length(time)
let charge = integ(i(vqe))
let window_from = vector(24) * 0
let window_until = vector(24) * 0
let sums = vector(4) * 0
let step = 1
while step <= 24
  let from = tfirst + (step + 1) * tstep - window
  let until = from + window
  let first = floor(mean(time lt from - 1p) * points + 0.5)
  let last = floor(mean(time le until + 1p) * points + 0.5) - 1
  if last <= first
    echo "ratio: no time points in the window of step $&step"
    quit 1
  end
  let index = step - 1
  let window_from[index] = time[first]
  let window_until[index] = time[last]
  let average = (charge[last] - charge[first]) / (time[last] - time[first])
  let slot = index % 4
  let sums[slot] = sums[slot] + average
  if step = 1
    let iu_ua = average * 1e6
  end
  let step = step + 1
end

* window table by step
let number = vector(24) + 1
setscale number
print window_from window_until
setscale time

* Floor the p = 1 mean, so that a dead core prints its figures and fails instead of
* dividing by zero.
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
