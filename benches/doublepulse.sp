two 150,000 electron pulses 100 us apart against a single one, from the operating point
.param qe=150000 tcode=6 tsel=0
.include spice/topqcal.spice

* SUPPLY AND DETECTOR
Vsupply vdd 0 {vdd}
Cdet in 0 20p
Ileak in 0 1n
Isig in 0 PULSE(0 {qe*1.602e-19/20n} 10u 1n 1n 19n 100u 2)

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
save v(out) v(xdut.csa_out)
tran 10n 140u
meas tran base1 find v(out) at=9.9u
meas tran vmax1 max v(out) from=10u to=30u
meas tran base2 find v(out) at=109.9u
meas tran vmax2 max v(out) from=110u to=130u
meas tran csa2 find v(xdut.csa_out) at=109.9u
meas tran csa1 find v(xdut.csa_out) at=9.9u
let peak1_mv = (vmax1 - base1)*1000
let peak2_mv = (vmax2 - base1)*1000
let base_shift_mv = (base2 - base1)*1000
let peak2_over_peak1 = peak2_mv/peak1_mv
let csa_left_mv = (csa2 - csa1)*1000
echo "peak1_mv = $&peak1_mv"
echo "peak2_mv = $&peak2_mv"
echo "base_shift_mv = $&base_shift_mv"
echo "peak2_over_peak1 = $&peak2_over_peak1"
echo "csa_left_mv = $&csa_left_mv"
.endc
.end
