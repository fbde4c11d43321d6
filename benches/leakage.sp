* leakage: sampler in hold, current drawn from vin
* vin at the ends of the 125 C range, vout at 0 V and at vdd
.param vin_level=0.55 vout_share=0
xdut vin vout sample vdd vss sampler
vdd vdd 0 {vdd}
vss vss 0 0
vsample sample 0 0
vin vin 0 {vin_level}
vout vout 0 {vout_share*vdd}

.control
set num_threads=1
let worst = 0
let points = 0
foreach level 0.55 0.70
  foreach share 0 1
    alterparam vin_level = $level
    alterparam vout_share = $share
    reset
    * a failed op leaves current at -1, so it can't pass as a small leak
    let current = -1
    op
    let current = abs(i(vin)) * 1e9
    if current < 0
      echo "leakage: no operating point at vin $level V, vout at $share vdd"
      quit 1
    end
    echo "vin $level V, vout at $share vdd: $&current nA"
    if current > worst
      let worst = current
    end
    let points = points + 1
  end
end
if points < 4
  echo "leakage: only $&points of 4 operating points ran"
  quit 1
end
echo "ileak_na = $&worst"
.endc
.end
