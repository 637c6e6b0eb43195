* Phase generator in d_cosim with its analog bridges
.subckt phasegen vdd vss clk rst_n chop_en cmp ph1 ph1d ph2 ph2d phr phs phc dacp dacn chop dout dclk ph1e ph2e ph2de

* gate and wire load on each input (estimate)
cclk clk vss 5f
crst rst_n vss 5f
cchopen chop_en vss 5f
ccmp cmp vss 5f

* inputs to logic
ain [%vd(clk vss) %vd(rst_n vss) %vd(chop_en vss) %vd(cmp vss)] [clk_d rst_n_d chop_en_d cmp_d]
+ phasegen_in
.model phasegen_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* The testbench defines phasegen_logic with its corner's library and a delay of 0.1 ns, because
* the d_cosim default of 1 ns would move every output 1 ns after its logic event.
acore [clk_d rst_n_d chop_en_d cmp_d]
+ [ph1_d ph1d_d ph2_d ph2d_d phr_d phs_d phc_d dacp_d dacn_d chop_d dout_d dclk_d ph1e_d ph2e_d
+ ph2de_d] phasegen_logic

* logic to outputs, with the edges of a standard-cell output
aout [ph1_d ph1d_d ph2_d ph2d_d phr_d phs_d phc_d dacp_d dacn_d chop_d dout_d dclk_d ph1e_d ph2e_d
+ ph2de_d]
+ [%vd(ph1 vss) %vd(ph1d vss) %vd(ph2 vss) %vd(ph2d vss) %vd(phr vss) %vd(phs vss)
+ %vd(phc vss) %vd(dacp vss) %vd(dacn vss) %vd(chop vss) %vd(dout vss) %vd(dclk vss)
+ %vd(ph1e vss) %vd(ph2e vss) %vd(ph2de vss)] phasegen_out
.model phasegen_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=0.2n t_fall=0.2n
.ends phasegen
