# Stub answer: no sizes meet the specification
return -code error -errorcode {SAMPLER track_leakage} \
    "no sizes meet track_leakage: the closest point, Mswitch_in w 0.3 um, leaks 2.4 nA at ff_hot against 2.0 nA"
