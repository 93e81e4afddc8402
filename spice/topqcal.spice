.subckt topqcal vdd vss in out vref clk comp trim5 trim4 trim3 trim2 trim1 trim0 cmp_en csa_rst done
+ tcode3 tcode2 tcode1 tcode0 tsel_q tau_en tcmp

* BIAS
Xref vdd vss ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau vtref

* SIGNAL PATH
* csa_out and fb are one net here. They are separate pins of the CSA only so that the stability bench can break the loop.
Xcsa vdd vss in csa_out csa_out csa_rst ibp_csa ibn_csa csa
Xshp vdd vss csa_out out vref cmp_en ib_shp tcode3 tcode2 tcode1 tcode0 tsel_q shaper

* CALIBRATION
* The half-unit cell turns on when the search is done, so the final residual is centred within half an LSB.
Xdac vdd vss out ib_dac trim5 trim4 trim3 trim2 trim1 trim0 done trimdac
Xcmp vdd vss out vref clk cmp_en comp ib_cmp comparator
Xtau vdd vss clk tau_en done tcode3 tcode2 tcode1 tcode0 tcmp ib_tau tautrim

* WIRING ESTIMATES
Cw_csa_out csa_out vss 30f $ estimate, CSA to shaper
Cw_out out vss 40f $ estimate, output net to the DAC and comparator
Cw_tcode3 tcode3 vss 15f $ estimate, code lines to the shaper and tautrim
Cw_tcode2 tcode2 vss 15f
Cw_tcode1 tcode1 vss 15f
Cw_tcode0 tcode0 vss 15f
.ends topqcal
