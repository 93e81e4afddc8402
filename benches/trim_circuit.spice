* SUPPLY
Vsupply vsupply 0 PWL(0 0 {ramp} {vdd})
Rsupply vsupply vdd 0.5

* BENCH SOURCES
* csa_out held at the CSA's resting level through a source resistance.
Vcsa csa_source 0 0.56
Rcsa csa_source csa_out 100k
Vref_source vref_source 0 0.6
Rref vref_source vref 5k
Vclk clk_source 0 PULSE(0 {vdd} 10u 10n 10n 9.99u 20u)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 20u 0 20.01u {vdd})
Rrst rst_source rst_n 1k
Vtsel tsel_source 0 0
Rtsel tsel_source tsel 1k
Crst rst_n 0 5f
Cadc out 0 2p

* BLOCKS
Xref vdd 0 ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau vtref
* The shaper's servo takes vref through a shift source, so the trim case can move the untrimmed baseline
* against the comparator's vref. It is 0 V in the trim bench.
Vshift servo_ref vref {dshift}
Xshp vdd 0 csa_out out servo_ref cmp_en ib_shp tcode3 tcode2 tcode1 tcode0 tsel_q shaper
Xdac vdd 0 out ib_dac trim5 trim4 trim3 trim2 trim1 trim0 done trimdac
Xcmp vdd 0 out vref clk cmp_en comp ib_cmp comparator
Xtau vdd 0 clk tau_en done tcode3 tcode2 tcode1 tcode0 tcmp ib_tau tautrim
Cw_out out 0 40f
* The CSA's bias inputs, as loads on the reference
Xlp ibp_csa ibp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
Xln ibn_csa ibn_csa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SEARCH LOGIC
* trim_search through d_cosim, with its bridges and output resistances
.include benches/search_logic.spice
