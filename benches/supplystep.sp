whole channel from a supply ramp, calibrated through the logic, then supply steps of 10 mV and to either end of the range
.param ramp=10u trst=20u tsel=0 small=0.01 vlow=1.71 vhigh=1.89
.csparam supply={vdd}
.csparam trst={trst}

* SUPPLY
* After the baseline is read, four steps of 1 us, each followed 150 us later by the step back to vdd: down and up
* by small, then to vlow and to vhigh.
.param t1={trst+510u} t2={trst+810u} t3={trst+1110u} t4={trst+1410u}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
Vsupply vsupply 0 PWL(0 0 {ramp} {vdd}
+ {t1} {vdd} {t1+1u} {vdd-small} {t1+150u} {vdd-small} {t1+151u} {vdd}
+ {t2} {vdd} {t2+1u} {vdd+small} {t2+150u} {vdd+small} {t2+151u} {vdd}
+ {t3} {vdd} {t3+1u} {vlow} {t3+150u} {vlow} {t3+151u} {vdd}
+ {t4} {vdd} {t4+1u} {vhigh} {t4+150u} {vhigh} {t4+151u} {vdd})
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
.option method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
save v(out) v(vref) v(xdut.csa_out) v(done)
* The clock edges set the step through the searches. After done a 400 ns cap gave the step errors of a
* 100 ns cap to four digits.
let t_stop = t4 + 300u
tran 20n $&t_stop 0 400n uic

* BASELINE
let t_base = trst + 480u
meas tran base find v(out) at=$&t_base
meas tran vref_base find v(vref) at=$&t_base
let baseline_err_mv = abs(base - vref_base)*1000
let err = abs(v(out) - vref_base)*1000

* EACH STEP AND ITS RETURN
* Each window runs from a step to the next one, so it holds the step, 150 us at the new supply and 150 us back
* at vdd.
meas tran worst_down max err from=$&t1 to=$&t2
meas tran worst_up max err from=$&t2 to=$&t3
meas tran worst_low max err from=$&t3 to=$&t4
meas tran worst_high max err from=$&t4 to=$&t_stop
let err_down_mv = worst_down
let err_up_mv = worst_up
let err_low_mv = worst_low
let err_high_mv = worst_high
let step_err_mv = max(worst_down, worst_up)
let step_err_range_mv = max(worst_low, worst_high)

* SHIFT AT THE END OF EACH STEP
let t_end3 = t3 + 150u
let t_end4 = t4 + 150u
meas tran out_low find v(out) at=$&t_end3
meas tran out_high find v(out) at=$&t_end4
meas tran csa_before find v(xdut.csa_out) at=$&t1
meas tran csa_low find v(xdut.csa_out) at=$&t_end3
meas tran csa_high find v(xdut.csa_out) at=$&t_end4
let out_shift_low_mv = (out_low - base)*1000
let out_shift_high_mv = (out_high - base)*1000
let csa_shift_low_mv = (csa_low - csa_before)*1000
let csa_shift_high_mv = (csa_high - csa_before)*1000

* Waveform for doc/plots.py, in this run's own folder
wrdata supplystep_waves.dat v(out) v(xdut.csa_out)

echo "baseline_err_mv = $&baseline_err_mv"
echo "step_err_mv = $&step_err_mv"
echo "step_err_range_mv = $&step_err_range_mv"
echo "err_down_mv = $&err_down_mv"
echo "err_up_mv = $&err_up_mv"
echo "err_low_mv = $&err_low_mv"
echo "err_high_mv = $&err_high_mv"
echo "out_shift_low_mv = $&out_shift_low_mv"
echo "out_shift_high_mv = $&out_shift_high_mv"
echo "csa_shift_low_mv = $&csa_shift_low_mv"
echo "csa_shift_high_mv = $&csa_shift_high_mv"
.endc
.end
