baseline trim of the shaper output by the search logic, without the CSA, from a supply ramp
.param ramp=10u dshift=0
.csparam supply={vdd}

* CIRCUIT
* Reference, shaper, DAC, comparator and the search logic from a supply ramp
.include benches/trim_circuit.spice

* The StrongARM regenerates in under a nanosecond. Trapezoidal steps ring on it and flip held decisions, so Gear and tight tolerances are used.
.option method=gear reltol=1e-4 trtol=1 klu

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
