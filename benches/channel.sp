whole channel from a supply ramp: both searches through the logic, then a 150,000 electron pulse
.param ramp=10u qe=150000 trst=20u tsel=0
.csparam supply={vdd}
.csparam trst={trst}

* SUPPLY
Vsupply vsupply 0 PWL(0 0 {ramp} {vdd})
Rsupply vsupply vdd 0.5

* DETECTOR
* 20 pF pad, 1 nA leakage leaving the input, and the signal charge delivered in 20 ns 500 us after reset.
Cdet in 0 20p
Ileak in 0 1n
Isig in 0 PULSE(0 {qe*1.602e-19/20n} {trst+500u} 1n 1n 19n 1)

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
* topqcal_logic through d_cosim, with its bridges and output resistances
.include benches/search_logic.spice

* The StrongARM regenerates in under a nanosecond. Trapezoidal steps ring on it and flip held decisions, so Gear and tight tolerances are used.
.option method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
save v(out) v(in) v(vref) v(xdut.csa_out) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cmp_en) v(csa_rst) v(done) v(comp) i(vsupply) v(tcode3) v(tcode2) v(tcode1) v(tcode0) v(tau_en) v(tcmp) v(tsel_q)
let t_stop = trst + 520u
tran 20n $&t_stop 0 100n uic

* TIMES AFTER RESET
* The search ends at cycle 22; the baseline is read 24 cycles after rst_n rises and the pulse comes 20 us later.
let t_pre = trst + 320u
let t_base = trst + 480u
let t_final = trst + 498u
let t_pulse = trst + 500u

* CALIBRATION
meas tran pre find v(out) at=$&t_pre
meas tran vref_pre find v(vref) at=$&t_pre
meas tran base find v(out) at=$&t_base
meas tran vref_base find v(vref) at=$&t_base
let offset_pre_mv = (pre - vref_pre)*1000
let offset_post_mv = (base - vref_base)*1000
let baseline_err_mv = abs(offset_post_mv)
meas tran t5 find v(trim5) at=$&t_base
meas tran t4 find v(trim4) at=$&t_base
meas tran t3 find v(trim3) at=$&t_base
meas tran t2 find v(trim2) at=$&t_base
meas tran t1 find v(trim1) at=$&t_base
meas tran t0 find v(trim0) at=$&t_base
let half = supply/2
let code = 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)
meas tran c3 find v(tcode3) at=$&t_base
meas tran c2 find v(tcode2) at=$&t_base
meas tran c1 find v(tcode1) at=$&t_base
meas tran c0 find v(tcode0) at=$&t_base
let tcode = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
meas tran done_rise when v(done)=half rise=1
let done_us = (done_rise - trst)/1u

* CSA SETTLING
* The last time that csa_out is more than 1 mV from its final value, from either side. It stays at the release
* when csa_out never leaves that band.
meas tran csa_final find v(xdut.csa_out) at=$&t_final
let csa_dev = abs(v(xdut.csa_out) - csa_final)
let t_out = trst
meas tran t_out when csa_dev=1m cross=last from=$&trst to=$&t_final
let csa_settle_us = (t_out - trst)/1u

* POWER
let t_p0 = trst + 485u
meas tran isupply avg i(vsupply) from=$&t_p0 to=$&t_final
let power_mw = -isupply*supply*1000

* PULSE
meas tran vmax max v(out) from=$&t_pulse to=$&t_stop
let peak_mv = (vmax - base)*1000
let t_rise = t_pulse + 0.1u
let slope = deriv(v(out))
meas tran tpk when slope=0 fall=1 from=$&t_rise to=$&t_stop
let peaking_us = (tpk - t_pulse)/1u

* Waveforms for doc/plots.py, in this run's own folder
wrdata channel_waves.dat v(xdut.csa_out) v(out) v(vref) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(tcode3) v(tcode2) v(tcode1) v(tcode0) v(tau_en)

echo "offset_pre_mv = $&offset_pre_mv"
echo "offset_post_mv = $&offset_post_mv"
echo "baseline_err_mv = $&baseline_err_mv"
echo "code = $&code"
echo "tcode = $&tcode"
echo "done_us = $&done_us"
echo "csa_settle_us = $&csa_settle_us"
echo "power_mw = $&power_mw"
echo "peak_mv = $&peak_mv"
echo "peaking_us = $&peaking_us"
.endc
.end
