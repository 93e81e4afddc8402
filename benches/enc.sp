equivalent noise charge: an estimate from .noise, with the gain from a short transient at the same corner
.param qe=15000 cdet=20p ileak=1n tcode=6 tsel=0
.csparam qe={qe}
.include spice/topqcal.spice

* SUPPLY AND DETECTOR
* .noise leaves ideal sources silent, so the leakage's shot noise 2qI is the thermal noise of 2kT/(qI)
* held at 27 C (51.7 MOhm at 1 nA), coupled to the input through a blocking capacitor.
Vsupply vdd 0 {vdd}
Cdet in 0 {cdet}
Ileak in 0 {ileak}
Rshot in shot {2*1.380649e-23*300.15/(1.602177e-19*ileak)} temp=27
Cshot shot 0 1
Isig in 0 PULSE(0 {qe*1.602e-19/20n} 10u 1n 1n 19n 1)

* BENCH SOURCES
* The ac value of the reference source only names an input for .noise; the figure is output noise.
Vref_source vref_source 0 dc 0.6 ac 1
Rref vref_source vref 5k
Cadc out 0 2p

* LOGIC STATE
.include benches/calibrated_logic.spice

Xdut vdd 0 in out vref clk comp trim5 trim4 trim3 trim2 trim1 trim0 cmp_en csa_rst done
+ tcode3 tcode2 tcode1 tcode0 tsel_q tau_en tcmp topqcal

.control
set num_threads=1
noise v(out) Vref_source dec 20 10 100meg
setplot noise2
let vnoise = onoise_total
setplot noise1
tran 10n 20u 0 50n
meas tran base find v(out) at=9.9u
meas tran vmax max v(out) from=10u to=20u
let gain_uv_per_e = (vmax - base)/qe*1e6
let vnoise_uv = noise2.vnoise*1e6
let enc_e = noise2.vnoise/(gain_uv_per_e*1e-6)
echo "vnoise_uv = $&vnoise_uv"
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "enc_e = $&enc_e"
.endc
.end
