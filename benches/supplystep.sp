whole channel from a supply ramp, calibrated by trim_search, then a supply step to vend after done
.param ramp=10u qe=150000 trst=20u vend=1.71 tsel=0
.csparam supply={vdd}
.csparam trst={trst}
.csparam vend={vend}

* SUPPLY
* The step comes 30 us after the baseline is read and takes 1 us.
Vsupply vsupply 0 PWL(0 0 {ramp} {vdd} {trst+510u} {vdd} {trst+511u} {vend})
Rsupply vsupply vdd 0.5

* DETECTOR
* 20 pF pad, 1 nA leakage leaving the input, no signal.
Cdet in 0 20p
Ileak in 0 1n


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
save v(out) v(vref) v(xdut.csa_out) v(done)
let t_stop = trst + 660u
tran 20n $&t_stop 0 100n uic

* BASELINE AND STEP
let t_base = trst + 480u
let t_step = trst + 510u
meas tran base find v(out) at=$&t_base
meas tran vref_base find v(vref) at=$&t_base
meas tran out_max max v(out) from=$&t_step to=$&t_stop
meas tran out_min min v(out) from=$&t_step to=$&t_stop
meas tran out_end find v(out) at=$&t_stop
meas tran csa_before find v(xdut.csa_out) at=$&t_step
meas tran csa_end find v(xdut.csa_out) at=$&t_stop
let err_high = out_max - vref_base
let err_low = vref_base - out_min
let step_err_mv = max(abs(err_high), abs(err_low))*1000
let baseline_err_mv = abs(base - vref_base)*1000
let step_mv = (vend - supply)*1000
let out_shift_mv = (out_end - base)*1000
let csa_shift_mv = (csa_end - csa_before)*1000

* Waveform for doc/plots.py, in this run's own folder
wrdata supplystep_waves.dat v(out) v(xdut.csa_out)

echo "step_mv = $&step_mv"
echo "baseline_err_mv = $&baseline_err_mv"
echo "step_err_mv = $&step_err_mv"
echo "out_shift_mv = $&out_shift_mv"
echo "csa_shift_mv = $&csa_shift_mv"
.endc
.end
