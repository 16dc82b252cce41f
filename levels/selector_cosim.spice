.subckt selector_cosim clks rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar code0 code1 code2 code3 code4 chop chop_next vdd vss

* input bridges
* The bridges are referenced to ground, so vss must be the ground node.
ainput [clks rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15]
+ [clks_d rst_d t0_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d t9_d t10_d t11_d t12_d t13_d t14_d t15_d] selector_input
.model selector_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic
* d_cosim takes each vector most significant bit first, and its delay is the
* clock-to-output delay of every output.
acore [t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d rst_d clks_d]
+ [chop_next_d chop_d code4_d code3_d code2_d code1_d code0_d wcar_d wlev_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] selector_logic
.model selector_logic d_cosim(simulation="$ROOT/build/cosim/selector_cosim.so" delay=0.4n)

* output bridges
aoutput [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d wlev_d wcar_d code0_d code1_d code2_d code3_d code4_d chop_d chop_next_d]
+ [sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar code0 code1 code2 code3 code4 chop chop_next] selector_output
.model selector_output dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)

.ends selector_cosim
