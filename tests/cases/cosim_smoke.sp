topqcal_logic through d_cosim against a stand-in DAC, comparator and replica

.param vdd=1.8

* CLOCK, RESET AND MODE
Vclk clk_source 0 PULSE(0 {vdd} 10u 10n 10n 9.99u 20u)
Rclk clk_source clk 1k
Cclk clk 0 0.1p
Vrst rst_source 0 PWL(0 0 20u 0 20.01u {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 0.1p
* tsel rises in reset and falls again in the shaping-time search, where tsel_q must hold it.
Vtsel tsel_source 0 PWL(0 0 5u 0 5.01u {vdd} 200u {vdd} 200.01u 0)
Rtsel tsel_source tsel 1k
Ctsel tsel 0 0.1p

* CALIBRATION LOGIC
* The first node of each bracket list is the most significant bit of the vector.
abridge_in [clk rst_n tsel comp tcmp] [clk_d rst_n_d tsel_d comp_d tcmp_d] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1n fall_delay=1n)
alogic [clk_d rst_n_d tsel_d comp_d tcmp_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d tcode3_d tcode2_d tcode1_d tcode0_d
+ tsel_q_d cmp_en_d tau_en_d csa_rst_d done_d] calibration_logic
* The first step lands at 1 ns, so a 1 ns output delay would put the reset levels in the past.
.model calibration_logic d_cosim(simulation="build/cosim/topqcal_logic_cosim.so" delay=2n)
abridge_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d tcode3_d tcode2_d tcode1_d tcode0_d
+ tsel_q_d cmp_en_d tau_en_d csa_rst_d done_d]
+ [trim5 trim4 trim3 trim2 trim1 trim0 tcode3 tcode2 tcode1 tcode0 tsel_q cmp_en tau_en csa_rst done] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)

* STAND-IN DAC
Bdac out 0 V = 0.7 - {3.2m/vdd}*(32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))
Vref vref 0 0.6

* STAND-IN COMPARATOR
* It decides on the falling clock edge and holds comp until the next one.
asense [%vd(out vref)] [above] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1n fall_delay=1n)
aclk_invert clk_d clk_n clk_invert
.model clk_invert d_inverter(rise_delay=1n fall_delay=1n)
alatch above clk_n NULL NULL comp_q NULL latch
.model latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0)
adrive [comp_q] [comp_source] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
Rcomp comp_source comp 1k
Ccomp comp 0 0.1p

* STAND-IN REPLICA
* Its time constant, in units of the target, is 0.76 + 0.04 a code over 1.22, so the search must end at
* code 11, the highest code still faster than the target. The decision is taken on the falling edge of a
* cycle with tau_en high and held until the next one. tau_en changes after clk_n has fallen, so the
* gated clock cannot glitch.
Btau tau 0 V = 0.76 + {0.04/vdd}*(8*v(tcode3) + 4*v(tcode2) + 2*v(tcode1) + v(tcode0))
Vtarget target 0 1.22
atsense [%vd(target tau)] [faster] sense
agate [clk_n tau_en_d] tau_clk gate
.model gate d_and(rise_delay=1n fall_delay=1n)
atlatch faster tau_clk NULL NULL tcmp_q NULL latch
atdrive [tcmp_q] [tcmp_source] drive
Rtcmp tcmp_source tcmp 1k
Ctcmp tcmp 0 0.1p

.control
set num_threads=1
tran 50n 560u

* MEASUREMENTS
let csa_rst_fall = -1
let cmp_en_rise = -1
let done_rise = -1
meas tran csa_rst_fall when v(csa_rst)=0.9 fall=1
meas tran cmp_en_rise when v(cmp_en)=0.9 rise=1
meas tran done_rise when v(done)=0.9 rise=1
let csa_rst_fall_us = csa_rst_fall/1u
let cmp_en_rise_us = cmp_en_rise/1u
let done_rise_us = done_rise/1u

* REPLICA CHARGES
* tau_en must rise at edges 4, 6, 8 and 10 (110, 150, 190 and 230 us) and fall one cycle later each time.
* A fifth rise must not be found.
compose charge_us values 110 150 190 230
let charge_rises = charge_us*0 - 1
let charge_falls = charge_us*0 - 1
let index = 0
repeat 4
  let count = index + 1
  let rise_at = -1
  let fall_at = -1
  meas tran rise_at when v(tau_en)=0.9 rise=$&count
  meas tran fall_at when v(tau_en)=0.9 fall=$&count
  let charge_rises[index] = rise_at/1u
  let charge_falls[index] = fall_at/1u
  let index = index + 1
end
let fifth_rise = -1
meas tran fifth_rise when v(tau_en)=0.9 rise=5
let charge_misses = 0
let index = 0
repeat 4
  let charge_misses = charge_misses + (abs(charge_rises[index] - charge_us[index]) gt 0.1)
  let charge_misses = charge_misses + (abs(charge_falls[index] - charge_us[index] - 20) gt 0.1)
  let index = index + 1
end
let charge_misses = charge_misses + (fifth_rise ge 0)

* CODE TRACE
* out starts 100 mV above vref and falls 3.2 mV a code, so the search must end
* at code 31 (0.8 mV above vref). Code 32 would sit 2.4 mV below.
let code = (v(trim5) gt 0.9)*32 + (v(trim4) gt 0.9)*16 + (v(trim3) gt 0.9)*8
+ + (v(trim2) gt 0.9)*4 + (v(trim1) gt 0.9)*2 + (v(trim0) gt 0.9)
compose probe_us values 5 15 360 380 400 420 440 460 480 540
compose expected values 32 32 32 16 24 28 30 31 31 31
let probed = probe_us*0 - 1
let index = 0
repeat 10
  let probe_time = probe_us[index]*1u
  let code_at = -1
  meas tran code_at find code at=$&probe_time
  let probed[index] = code_at
  let index = index + 1
end
let reset_code = probed[0]
let csa_rst_start = -1
meas tran csa_rst_start find v(csa_rst) at=5u
let final_code = probed[9]

* SHAPING CODE TRACE
* Trial 8 is kept, 12 dropped, 10 kept and 11 kept, one decision at each falling edge of tau_en.
let shaping = (v(tcode3) gt 0.9)*8 + (v(tcode2) gt 0.9)*4 + (v(tcode1) gt 0.9)*2 + (v(tcode0) gt 0.9)
compose shaping_probe_us values 5 120 140 180 220 260 540
compose shaping_expected values 8 8 12 10 11 11 11
let shaping_probed = shaping_probe_us*0 - 1
let index = 0
repeat 7
  let probe_time = shaping_probe_us[index]*1u
  let code_at = -1
  meas tran code_at find shaping at=$&probe_time
  let shaping_probed[index] = code_at
  let index = index + 1
end
let final_tcode = shaping_probed[6]

* MODE LATCH
* tsel_q follows tsel in reset (low at 3 us, high at 10 us) and holds high after tsel falls at 200 us.
let mode = v(tsel_q) gt 0.9
compose mode_probe_us values 3 10 190 300 540
compose mode_expected values 0 1 1 1 1
let mode_probed = mode_probe_us*0 - 1
let index = 0
repeat 5
  let probe_time = mode_probe_us[index]*1u
  let mode_at = -1
  meas tran mode_at find mode at=$&probe_time
  let mode_probed[index] = mode_at
  let index = index + 1
end

* CHECKS
let mismatch = probed ne expected
let failures = mean(mismatch)*length(mismatch)
let failures = failures + (abs(csa_rst_fall_us - 110) gt 0.1) + (abs(cmp_en_rise_us - 350) gt 0.1)
let failures = failures + (abs(done_rise_us - 470) gt 0.1) + (csa_rst_start lt 0.9)
let mismatch = shaping_probed ne shaping_expected
let failures = failures + mean(mismatch)*length(mismatch)
let mismatch = mode_probed ne mode_expected
let failures = failures + mean(mismatch)*length(mismatch) + charge_misses

* RESULTS
echo "final_code = $&final_code"
echo "reset_code = $&reset_code"
echo "csa_rst_fall_us = $&csa_rst_fall_us"
echo "cmp_en_rise_us = $&cmp_en_rise_us"
echo "done_rise_us = $&done_rise_us"
echo "final_tcode = $&final_tcode"
echo "charge_misses = $&charge_misses"
echo "failures = $&failures"
.endc

.end
