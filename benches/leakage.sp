* leakage: current drawn from vin by the sampler, in hold and at the end of a track phase
* sweep parameters and sources
.param vin_level=0.55 vout_share=0 rout=1
xdut vin vout sample vdd vss sampler
vdd vdd 0 {vdd}
vss vss 0 0
vsample sample 0 pwl(0 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0)
vin vin 0 {vin_level}
vout vout_force 0 {vout_share*vdd}
rout vout_force vout {rout}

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

* track runs, sample clocked
* The first hold lasts 1 us to charge Cboost, and only the second track is measured,
* because a first track with Cboost still empty leaves vout far from vin and its slow
* recovery would read as leakage.
* vout is left on the hold capacitor, because a source there would take up part of any
* current into the middle node. The 1e18 ohm tie carries about 1e-18 A, nine orders under the 2 nA limit.
setplot const
let track_worst = 0
alterparam rout = 1e18
foreach level 0.55 0.70
  alterparam vin_level = $level
  reset
  * a tran that stores no plot would leave the last run's plot current
  setplot new
  tran 1n 3.52u uic
  * ngspice averages a window past the end of a cut-short run to 0, so the end is checked first
  let finish = 0
  let finish = time[length(time)-1]
  if finish < 3.495u
    echo "leakage: the track run at vin $level V stopped at $&finish s"
    quit 1
  end
  * a failed measure leaves itrack at 1e30 A
  let itrack = 1e30
  meas tran itrack avg i(vin) from=3.4u to=3.495u
  if not (abs(itrack) < 1e20)
    echo "leakage: no track current measured at vin $level V"
    quit 1
  end
  let average = itrack * 1e9
  echo "track at vin $level V: $&average nA"
  if abs(average) > track_worst
    let track_worst = abs(average)
  end
end

echo "ileak_na = $&worst"
echo "track_na = $&track_worst"
.endc
.end
