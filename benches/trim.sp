baseline trim of the shaper output by the search logic, without the CSA, from a supply ramp
.param ramp=10u
.csparam supply={vdd}

* SUPPLY
Vsupply vsupply 0 PWL(0 0 {ramp} {vdd})
Rsupply vsupply vdd 0.5

* BENCH SOURCES
* csa_out held at the CSA's resting level through a source resistance.
Vcsa csa_source 0 0.66
Rcsa csa_source csa_out 100k
Vref_source vref_source 0 0.6
Rref vref_source vref 5k
Vclk clk_source 0 PULSE(0 {vdd} 10u 10n 10n 9.99u 20u)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 20u 0 20.01u {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 5f
Cadc out 0 2p

* BLOCKS
Xref vdd 0 ibp_csa ibn_csa ib_shp ib_dac ib_cmp vtref
Xshp vdd 0 csa_out out vref cmp_en ib_shp shaper
Xdac vdd 0 out ib_dac trim5 trim4 trim3 trim2 trim1 trim0 done trimdac
Xcmp vdd 0 out vref clk cmp_en comp ib_cmp comparator
Cw_out out 0 40f
* The CSA's bias inputs, as loads on the reference
Xlp ibp_csa ibp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
Xln ibn_csa ibn_csa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SEARCH LOGIC
* trim_search through d_cosim, with its bridges and output resistances
.include benches/search_logic.spice

* The StrongARM regenerates in under a nanosecond. Trapezoidal steps ring on it and flip held decisions, so Gear and tight tolerances are used.
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(out) v(vref) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 500u 0 100n uic
meas tran pre find v(out) at=340u
meas tran vref_pre find v(vref) at=340u
meas tran base find v(out) at=500u
meas tran vref_base find v(vref) at=500u
meas tran t5 find v(trim5) at=500u
meas tran t4 find v(trim4) at=500u
meas tran t3 find v(trim3) at=500u
meas tran t2 find v(trim2) at=500u
meas tran t1 find v(trim1) at=500u
meas tran t0 find v(trim0) at=500u
let half = supply/2
let code = 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)
let offset_pre_mv = (pre - vref_pre)*1000
let offset_post_mv = (base - vref_base)*1000
let baseline_err_mv = abs(offset_post_mv)
echo "offset_pre_mv = $&offset_pre_mv"
echo "offset_post_mv = $&offset_post_mv"
echo "baseline_err_mv = $&baseline_err_mv"
echo "code = $&code"
.endc
.end
