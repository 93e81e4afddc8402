shaped pulse of a 150,000 electron charge, from the operating point
.param qe=150000 tcode=6 tsel=0
.include spice/topqcal.spice

* SUPPLY AND DETECTOR
Vsupply vdd 0 {vdd}
Cdet in 0 20p
Ileak in 0 1n
Isig in 0 PULSE(0 {qe*1.602e-19/20n} 10u 1n 1n 19n 1)

* BENCH SOURCES
Vref_source vref_source 0 0.6
Rref vref_source vref 5k
Cadc out 0 2p

* LOGIC STATE
.include benches/calibrated_logic.spice

Xdut vdd 0 in out vref clk comp trim5 trim4 trim3 trim2 trim1 trim0 cmp_en csa_rst done
+ tcode3 tcode2 tcode1 tcode0 tsel_q tau_en tcmp topqcal

* KLU, and steps capped at 50 ns: against a 10 ns cap the peak moved by 0.04% and the tail by 0.1% at tt.
.option klu

.control
set num_threads=1
save v(out) v(xdut.csa_out)
tran 10n 40u 0 50n
meas tran base find v(out) at=9.9u
meas tran csa_dc find v(xdut.csa_out) at=9.9u
meas tran vmax max v(out) from=10u to=30u
let slope = deriv(v(out))
meas tran tpk when slope=0 fall=1 from=10.1u to=30u
meas tran vtail find v(out) at=35u
meas tran vtail12 find v(out) at=22.5u
let peak_mv = (vmax - base)*1000
let peaking_us = (tpk - 10u)/1u
let tail_mv = (vtail - base)*1000
let tail_12us_mv = abs(vtail12 - base)*1000
* Waveform for doc/plots.py, in this run's own folder
wrdata pulse_waves.dat v(out)

echo "peak_mv = $&peak_mv"
echo "peaking_us = $&peaking_us"
echo "tail_mv = $&tail_mv"
echo "tail_12us_mv = $&tail_12us_mv"
echo "csa_dc_v = $&csa_dc"
.endc
.end
