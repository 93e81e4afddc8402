leakage loop step response: the detector leakage steps by a small fraction from the operating point
.param dleak=20p tcode=6 tsel=0
.csparam dleak={dleak}
.include spice/topqcal.spice

* SUPPLY AND DETECTOR
Vsupply vdd 0 {vdd}
Cdet in 0 20p
Ileak in 0 PWL(0 1n 20u 1n 21u {1n+dleak})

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
save v(xdut.xcsa.vg) v(xdut.csa_out) v(in) v(out)
tran 200n 3m

* GATE OF M_F
* The loop has no point where it can be broken without changing the CSA, so its damping is read from
* the overshoot of M_f's gate, which moves monotonically from one level to the other when the loop is damped.
meas tran vg0 find v(xdut.xcsa.vg) at=19u
meas tran vg_end find v(xdut.xcsa.vg) at=3m
let dvg = vg_end - vg0
if dleak gt 0
  meas tran vg_peak max v(xdut.xcsa.vg) from=21u to=3m
  let overshoot = (vg_peak - vg_end)/dvg
else
  meas tran vg_peak min v(xdut.xcsa.vg) from=21u to=3m
  let overshoot = (vg_peak - vg_end)/dvg
end
let overshoot_pct = 100*overshoot
let vg_step_mv = dvg*1000

* Damping and phase margin of a second-order loop with this overshoot
let lnos = ln(max(overshoot, 1e-6))
let zeta = -lnos/sqrt(pi*pi + lnos*lnos)
let pm_est_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))

* Settling of csa_out and the baseline
meas tran csa0 find v(xdut.csa_out) at=19u
meas tran csa_end find v(xdut.csa_out) at=3m
meas tran csa_peak max v(xdut.csa_out) from=21u to=3m
meas tran csa_low min v(xdut.csa_out) from=21u to=3m
meas tran out0 find v(out) at=19u
meas tran out_peak max v(out) from=21u to=3m
meas tran out_low min v(out) from=21u to=3m
let csa_excursion_mv = max(csa_peak - csa0, csa0 - csa_low)*1000
let csa_shift_mv = (csa_end - csa0)*1000
let out_excursion_mv = max(out_peak - out0, out0 - out_low)*1000
let csa_err = abs(v(xdut.csa_out) - csa_end)
meas tran t_settle when csa_err=1m cross=last from=21u to=3m
let settle_us = (t_settle - 21u)/1u

echo "vg_step_mv = $&vg_step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "pm_est_deg = $&pm_est_deg"
echo "csa_excursion_mv = $&csa_excursion_mv"
echo "csa_shift_mv = $&csa_shift_mv"
echo "out_excursion_mv = $&out_excursion_mv"
echo "settle_us = $&settle_us"
.endc
.end
