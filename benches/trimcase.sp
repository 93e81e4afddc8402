trim case placed 0.95 LSB past a code boundary: the search must still end within half an LSB
.param ramp=10u dshift=0
.csparam supply={vdd}

* CIRCUIT
* The trim bench's circuit, with the servo reference shifted by dshift
.include benches/trim_circuit.spice

* The StrongARM regenerates in under a nanosecond. Trapezoidal steps ring on it and flip held decisions, so Gear and tight tolerances are used.
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(out) v(vref) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* FIRST RUN, NO SHIFT
tran 20n 500u 0 100n uic
meas tran pre1 find v(out) at=340u
meas tran vr1 find v(vref) at=340u
* The LSB is read from the search's first two steps: code 32 until 370 us, then 16 or 48.
meas tran o1 find v(out) at=365u
meas tran o2 find v(out) at=385u
meas tran s5 find v(trim5) at=385u
let step2 = 32*(s5 gt supply/2) + 16
let lsb = (o1 - o2)/(step2 - 32)
let offset1 = pre1 - vr1
* Shift so that out at code 32 + mstep sits 0.95 LSB above vref, with mstep chosen to keep the shift small.
let mstep = floor(offset1/lsb - 0.95 + 0.5)
let servo_step = lsb*(0.95 + mstep) - offset1
set step_text = "$&servo_step"
set lsb_text = "$&lsb"
let expected = 32 + mstep
set expected_text = "$&expected"

* SECOND RUN, SHIFTED
alterparam dshift = $step_text
reset
tran 20n 500u 0 100n uic
meas tran pre find v(out) at=340u
meas tran base find v(out) at=500u
meas tran vr find v(vref) at=500u
meas tran t5 find v(trim5) at=500u
meas tran t4 find v(trim4) at=500u
meas tran t3 find v(trim3) at=500u
meas tran t2 find v(trim2) at=500u
meas tran t1 find v(trim1) at=500u
meas tran t0 find v(trim0) at=500u
let half = supply/2
let case_code = 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)
let lsb_mv = $lsb_text*1000
let shift_mv = $step_text*1000
let expected_code = $expected_text
let case_pre_mv = (pre - vr)*1000
let case_post_mv = (base - vr)*1000
let case_post_lsb = case_post_mv/lsb_mv
echo "lsb_mv = $&lsb_mv"
echo "shift_mv = $&shift_mv"
echo "case_pre_mv = $&case_pre_mv"
echo "expected_code = $&expected_code"
echo "case_code = $&case_code"
echo "case_post_mv = $&case_post_mv"
echo "case_post_lsb = $&case_post_lsb"
.endc
.end
