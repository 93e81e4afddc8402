* The first node of each bracket list is the vector's most significant bit.
abridge_in [clk rst_n comp] [clk_d rst_n_d comp_d] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1n fall_delay=1n)
asearch [clk_d rst_n_d comp_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_en_d csa_rst_d done_d] search
.model search d_cosim(simulation="$ROOT/build/cosim/trim_search_cosim.so" delay=2n)
abridge_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_en_d csa_rst_d done_d]
+ [trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l cmp_en_l csa_rst_l done_l] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
* Output resistance of the logic's drivers
Rt5 trim5_l trim5 1k
Rt4 trim4_l trim4 1k
Rt3 trim3_l trim3 1k
Rt2 trim2_l trim2 1k
Rt1 trim1_l trim1 1k
Rt0 trim0_l trim0 1k
Rce cmp_en_l cmp_en 1k
Rcr csa_rst_l csa_rst 1k
Rdn done_l done 1k
