peak linearity over six charges from 3,000 to 150,000 electrons, least-squares line, from the operating point
.param qe=150000 tcode=6 tsel=0
.csparam qe={qe}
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

* KLU, and steps capped at 50 ns as in the pulse bench
.option klu

.control
set num_threads=1
save v(out)
let charges = vector(6)
let charges[0] = 3000
let charges[1] = 10000
let charges[2] = 30000
let charges[3] = 60000
let charges[4] = 100000
let charges[5] = 150000
let peaks = vector(6)
let done_runs = 0
let k = 0
while k < 6
  let q = charges[k]
  alterparam qe = $&q
  reset
  tran 10n 20u 0 50n
  meas tran base find v(out) at=9.9u
  meas tran vmax max v(out) from=10u to=20u
  let const.peaks[const.k] = vmax - base
  let const.done_runs = const.done_runs + 1
  destroy
  let k = k + 1
end

* LEAST-SQUARES LINE
if done_runs = 6
  let n = 6
  let sx = n*mean(charges)
  let sy = n*mean(peaks)
  let sxx = n*mean(charges*charges)
  let sxy = n*mean(charges*peaks)
  let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
  let offset = (sy - slope*sx)/n
  let dev = abs(peaks - (slope*charges + offset))
  let inl_pct = vecmax(dev)/0.3*100
  let gain_uv_per_e = slope*1e6
  echo "inl_pct = $&inl_pct"
  echo "gain_uv_per_e = $&gain_uv_per_e"
  let p3k_mv = peaks[0]*1000
  let p150k_mv = peaks[5]*1000
  echo "peak_3k_mv = $&p3k_mv"
  echo "peak_150k_mv = $&p150k_mv"
end
.endc
.end
