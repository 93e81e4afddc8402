trim_search through d_cosim against a stand-in DAC and comparator

.param vdd=1.8

* CLOCK AND RESET
Vclk clk_source 0 PULSE(0 {vdd} 10u 10n 10n 9.99u 20u)
Rclk clk_source clk 1k
Cclk clk 0 0.1p
Vrst rst_source 0 PWL(0 0 20u 0 20.01u {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 0.1p

* SEARCH LOGIC
* The first node of each bracket list is the most significant bit of the vector.
abridge_in [clk rst_n comp] [clk_d rst_n_d comp_d] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1n fall_delay=1n)
asearch [clk_d rst_n_d comp_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_en_d csa_rst_d done_d] search
* The first step lands at 1 ns, so a 1 ns output delay would put the reset levels in the past.
.model search d_cosim(simulation="build/cosim/trim_search_cosim.so" delay=2n)
abridge_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_en_d csa_rst_d done_d]
+ [trim5 trim4 trim3 trim2 trim1 trim0 cmp_en csa_rst done] bridge_out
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

* CHECKS
let mismatch = probed ne expected
let failures = mean(mismatch)*length(mismatch)
let failures = failures + (abs(csa_rst_fall_us - 110) gt 0.1) + (abs(cmp_en_rise_us - 350) gt 0.1)
let failures = failures + (abs(done_rise_us - 470) gt 0.1) + (csa_rst_start lt 0.9)

* RESULTS
echo "final_code = $&final_code"
echo "reset_code = $&reset_code"
echo "csa_rst_fall_us = $&csa_rst_fall_us"
echo "cmp_en_rise_us = $&cmp_en_rise_us"
echo "done_rise_us = $&done_rise_us"
echo "failures = $&failures"
.endc

.end
