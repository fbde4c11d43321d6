* units: each unit source's current into qe alone, one operating point a unit
* The unit under test has its sel on vdd and the other five go to the dump.
xdut vbe sel5 sel4 sel3 sel2 sel1 sel0 qe vdd vss bias
vdd vdd 0 {vdd}
vss vss 0 0
vqe qe vss 0

* sel sources follow vdd with a gain of 1 (selected) or 0, set by the loop below
esel0 sel0 0 vdd 0 0
esel1 sel1 0 vdd 0 0
esel2 sel2 0 vdd 0 0
esel3 sel3 0 vdd 0 0
esel4 sel4 0 vdd 0 0
esel5 sel5 0 vdd 0 0

.control
set num_threads=1
let currents = vector(6)

* No .ic or .nodeset: each operating point must find the running core on its own.
* A failed op leaves NaN or no vqe current at all, and either way found stays 0.
foreach unit 0 1 2 3 4 5
  alter esel$unit gain=1
  op
  let found = 0
  let found = abs(i(vqe)) lt 1
  if found = 0
    echo "units: the operating point of unit $unit failed"
    quit 1
  end
  let const.currents[$unit] = i(vqe)
  alter esel$unit gain=0
end

* spread over the six, relative to their mean
setplot const
let mean_current = mean(currents)
let deviation = currents - mean_current
let unit_sigma_pct = 100 * sqrt(mean(deviation * deviation) * 6 / 5) / mean_current
let unit_spread_pct = 100 * (vecmax(currents) - vecmin(currents)) / mean_current
let microamps = currents * 1e6
let iu_ua = mean_current * 1e6
let iu0_ua = microamps[0]
let iu1_ua = microamps[1]
let iu2_ua = microamps[2]
let iu3_ua = microamps[3]
let iu4_ua = microamps[4]
let iu5_ua = microamps[5]
echo "iu0_ua = $&iu0_ua"
echo "iu1_ua = $&iu1_ua"
echo "iu2_ua = $&iu2_ua"
echo "iu3_ua = $&iu3_ua"
echo "iu4_ua = $&iu4_ua"
echo "iu5_ua = $&iu5_ua"
echo "iu_ua = $&iu_ua"
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "unit_spread_pct = $&unit_spread_pct"
.endc
.end
