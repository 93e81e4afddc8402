* The first node of each bracket list is the vector's most significant bit.
abridge_in [clk rst_n tsel comp tcmp] [clk_d rst_n_d tsel_d comp_d tcmp_d] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1n fall_delay=1n)
alogic [clk_d rst_n_d tsel_d comp_d tcmp_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d tcode3_d tcode2_d tcode1_d tcode0_d
+ tsel_q_d cmp_en_d tau_en_d csa_rst_d done_d] calibration_logic
.model calibration_logic d_cosim(simulation="$ROOT/build/cosim/topqcal_logic_cosim.so" delay=2n)
abridge_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d tcode3_d tcode2_d tcode1_d tcode0_d
+ tsel_q_d cmp_en_d tau_en_d csa_rst_d done_d]
+ [trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l tcode3_l tcode2_l tcode1_l tcode0_l
+ tsel_q_l cmp_en_l tau_en_l csa_rst_l done_l] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
* Output resistance of the logic's drivers
Rt5 trim5_l trim5 1k
Rt4 trim4_l trim4 1k
Rt3 trim3_l trim3 1k
Rt2 trim2_l trim2 1k
Rt1 trim1_l trim1 1k
Rt0 trim0_l trim0 1k
Rc3 tcode3_l tcode3 1k
Rc2 tcode2_l tcode2 1k
Rc1 tcode1_l tcode1 1k
Rc0 tcode0_l tcode0 1k
Rts tsel_q_l tsel_q 1k
Rce cmp_en_l cmp_en 1k
Rte tau_en_l tau_en 1k
Rcr csa_rst_l csa_rst 1k
Rdn done_l done 1k
