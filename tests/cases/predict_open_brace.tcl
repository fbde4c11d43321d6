set predictions {
    tt {vin_v 0.7 ron_ohm 5000 hold_leakage_a 7e-10 track_leakage_a 1.3e-9 injection_c 1.68e-14 switch_charge_c 1.2e-14}
