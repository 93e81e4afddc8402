whole channel for 4 ms from a supply ramp: calibration, CSA settling and a 150,000 electron pulse at 3.5 ms
.param ramp=10u qe=150000 trst=20u tpulse=3.5m tsel=0
.csparam tpulse={tpulse}
.csparam supply={vdd}
.csparam trst={trst}

* SUPPLY
Vsupply vsupply 0 PWL(0 0 {ramp} {vdd})
Rsupply vsupply vdd 0.5

* DETECTOR
* 20 pF pad, 1 nA leakage leaving the input, and the signal charge delivered in 20 ns at 3.5 ms.
Cdet in 0 20p
Ileak in 0 1n
Isig in 0 PULSE(0 {qe*1.602e-19/20n} {tpulse} 1n 1n 19n 1)

* BENCH SOURCES
Vref_source vref_source 0 0.6
Rref vref_source vref 5k
Vclk clk_source 0 PULSE(0 {vdd} 10u 10n 10n 9.99u 20u)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 {trst} 0 {trst+10n} {vdd})
Rrst rst_source rst_n 1k
Vtsel tsel_source 0 {vdd*tsel}
Rtsel tsel_source tsel 1k
Crst rst_n 0 5f
Cadc out 0 2p

* CHANNEL
.include spice/topqcal.spice
Xdut vdd 0 in out vref clk comp trim5 trim4 trim3 trim2 trim1 trim0 cmp_en csa_rst done
+ tcode3 tcode2 tcode1 tcode0 tsel_q tau_en tcmp topqcal

* SEARCH LOGIC
* trim_search through d_cosim, with its bridges and output resistances
.include benches/search_logic.spice

* The StrongARM regenerates in under a nanosecond. Trapezoidal steps ring on it and flip held decisions, so Gear and tight tolerances are used.
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(out) v(vref) v(xdut.csa_out) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let t_stop = tpulse + 30u
tran 50n $&t_stop 0 200n uic

* CALIBRATION
let t_base = trst + 480u
meas tran base find v(out) at=$&t_base
meas tran vref_base find v(vref) at=$&t_base
let baseline_err_mv = abs(base - vref_base)*1000
let t_late = tpulse - 2u
meas tran base_late find v(out) at=$&t_late
let baseline_late_err_mv = abs(base_late - vref_base)*1000
meas tran t5 find v(trim5) at=$&t_base
meas tran t4 find v(trim4) at=$&t_base
meas tran t3 find v(trim3) at=$&t_base
meas tran t2 find v(trim2) at=$&t_base
meas tran t1 find v(trim1) at=$&t_base
meas tran t0 find v(trim0) at=$&t_base
let half = supply/2
let code = 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)

* CSA SETTLING
meas tran csa_final find v(xdut.csa_out) at=$&t_late
let csa_err = abs(v(xdut.csa_out) - csa_final)
meas tran t_settle when csa_err=1m cross=last from=$&trst to=$&t_late
let csa_settle_us = (t_settle - trst)/1u
let t_1ms = trst + 1m
meas tran csa_1ms find v(xdut.csa_out) at=$&t_1ms
let csa_drift_mv = (csa_final - csa_1ms)*1000

* PULSE
meas tran vmax max v(out) from=$&tpulse to=$&t_stop
let peak_mv = (vmax - base_late)*1000

echo "code = $&code"
echo "baseline_err_mv = $&baseline_err_mv"
echo "baseline_late_err_mv = $&baseline_late_err_mv"
echo "csa_settle_us = $&csa_settle_us"
echo "csa_drift_mv = $&csa_drift_mv"
echo "peak_mv = $&peak_mv"
.endc
.end
