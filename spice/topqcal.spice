.subckt topqcal vdd vss in out vref clk comp trim5 trim4 trim3 trim2 trim1 trim0 cmp_en csa_rst done

* BIAS
Xref vdd vss ibp_csa ibn_csa ib_shp ib_dac ib_cmp vtref

* SIGNAL PATH
* csa_out and fb are one net here. They are separate pins of the CSA only so that the stability bench can break the loop.
Xcsa vdd vss in csa_out csa_out csa_rst ibp_csa ibn_csa csa
Xshp vdd vss csa_out out vref cmp_en ib_shp shaper

* CALIBRATION
* The half-unit cell turns on when the search is done, so the final residual is centred within half an LSB.
Xdac vdd vss out ib_dac trim5 trim4 trim3 trim2 trim1 trim0 done trimdac
Xcmp vdd vss out vref clk cmp_en comp ib_cmp comparator

* WIRING ESTIMATES
Cw_csa_out csa_out vss 30f $ estimate, CSA to shaper
Cw_out out vss 40f $ estimate, output net to the DAC and comparator
.ends topqcal
