over-range recovery: a pulse of qe electrons, then a 15,000 electron probe at tprobe, against the probe alone
.param qe=300000 tprobe=2m tcode=6 tsel=0
.csparam tprobe={tprobe}
.include spice/topqcal.spice

* SUPPLY AND DETECTOR
Vsupply vdd 0 {vdd}
Cdet in 0 20p
Ileak in 0 1n
Isig in 0 PULSE(0 {qe*1.602e-19/20n} 10u 1n 1n 19n 1)
Iprobe in 0 PULSE(0 {15000*1.602e-19/20n} {tprobe} 1n 1n 19n 1)

* BENCH SOURCES
Vref_source vref_source 0 0.6
Rref vref_source vref 5k
Cadc out 0 2p

* LOGIC STATE
* After calibration: mid code, half-unit cell on, comparator off, through the logic's output resistance.
.include benches/calibrated_logic.spice

Xdut vdd 0 in out vref clk comp trim5 trim4 trim3 trim2 trim1 trim0 cmp_en csa_rst done
+ tcode3 tcode2 tcode1 tcode0 tsel_q tau_en tcmp topqcal

.control
set num_threads=1
save v(out) v(xdut.csa_out) v(in)
let t_end = tprobe + 20u
let t_probe_start = tprobe - 1u
set t_end_value = "$&t_end"
set t_probe_value = "$&tprobe"
set t_probe_start_value = "$&t_probe_start"
tran 20n $t_end_value

* LARGE PULSE AND ITS RETURN
meas tran base find v(out) at=9.9u
meas tran csa0 find v(xdut.csa_out) at=9.9u
meas tran in0 find v(in) at=9.9u
meas tran csa_top max v(xdut.csa_out) from=10u to=30u
meas tran in_low min v(in) from=10u to=200u
let out_err = abs(v(out) - base)
let csa_err = abs(v(xdut.csa_out) - csa0)
meas tran t_out when out_err=3m cross=last from=30u to=$t_probe_start_value
meas tran t_csa when csa_err=10m cross=last from=30u to=$t_probe_start_value
let out_back_us = (t_out - 10u)/1u
let csa_back_us = (t_csa - 10u)/1u
let csa_step_mv = (csa_top - csa0)*1000
let in_dip_mv = (in0 - in_low)*1000
let return_na = 1e9*(csa_top - csa0)*35e-15/(t_csa - 10u)

* PROBE AFTER THE PULSE
meas tran pbase find v(out) at=$t_probe_start_value
meas tran pmax max v(out) from=$t_probe_value to=$t_end_value
let probe_mv = (pmax - pbase)*1000

* PROBE ALONE
alterparam qe=0
reset
tran 20n $t_end_value
meas tran qbase find v(out) at=$t_probe_start_value
meas tran qmax max v(out) from=$t_probe_value to=$t_end_value
let probe_alone_mv = (qmax - qbase)*1000
let probe_ratio = tran1.probe_mv/probe_alone_mv

echo "csa_step_mv = $&tran1.csa_step_mv"
echo "in_dip_mv = $&tran1.in_dip_mv"
echo "csa_back_us = $&tran1.csa_back_us"
echo "out_back_us = $&tran1.out_back_us"
echo "return_na = $&tran1.return_na"
echo "probe_mv = $&tran1.probe_mv"
echo "probe_alone_mv = $&probe_alone_mv"
echo "probe_ratio = $&probe_ratio"
.endc
.end
