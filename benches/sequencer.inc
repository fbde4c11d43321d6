* DEM sequencer in d_cosim

* Release reset at 0.5 us and give clk one edge at 1 us, before vdd has risen, so that
* the units of the first p carry current into Q1 through the ramp. With Q1 left empty
* until the first DEM edge, ngspice can stall just after that edge when cold.
vreset reset_n 0 pwl(0 0 0.5u 0 0.501u 1)
vearly early 0 pwl(0 0 1u 0 1.001u 1 2u 1 2.001u 0)

* bridges at 0.5 V
abridge_in [clk reset_n p2 p1 p0] [clk_d reset_n_d p2_d p1_d p0_d] bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5)
asequencer [clk_d reset_n_d p2_d p1_d p0_d] [sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d bad_p_d] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/rtl/dem_sequencer.so"
abridge_out [sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] [sel5_a sel4_a sel3_a sel2_a sel1_a sel0_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* sel scaled to vdd
bsel0 sel0 0 v=v(sel0_a)*v(vdd)
bsel1 sel1 0 v=v(sel1_a)*v(vdd)
bsel2 sel2 0 v=v(sel2_a)*v(vdd)
bsel3 sel3 0 v=v(sel3_a)*v(vdd)
bsel4 sel4 0 v=v(sel4_a)*v(vdd)
bsel5 sel5 0 v=v(sel5_a)*v(vdd)
