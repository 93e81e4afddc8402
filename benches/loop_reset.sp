CSA loop gain and phase margin in reset, with the 20 pF detector, by double injection at the break between csa_out and fb
.param vac=1 iac=0 shift=0 tcode=6 tsel=0

* SUPPLY AND DETECTOR
Vsupply vdd 0 {vdd}
Cdet in 0 20p
Ileak in 0 1n

* BLOCKS
* Wired as in the channel top, except that the CSA's output and its feedback network meet through the probe.
* shift moves csa_out by a DC offset on the probe, so the loop can be read at other output levels.
Xref vdd 0 ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau vtref
Xcsa vdd 0 in x y csa_rst ibp_csa ibn_csa csa
Vprobe y x DC {-shift} AC {vac}
Iprobe 0 x DC 0 AC {iac}
Xshp vdd 0 x out vref cmp_en ib_shp tcode3 tcode2 tcode1 tcode0 tsel_q shaper
Xdac vdd 0 out ib_dac trim5 trim4 trim3 trim2 trim1 trim0 done trimdac
Xcmp vdd 0 out vref clk cmp_en comp ib_cmp comparator
Cw_csa_out x 0 30f
Cw_out out 0 40f
Cadc out 0 2p

* BENCH SOURCES
Vref_source vref_source 0 0.6
Rref vref_source vref 5k

* LOGIC STATE
* During reset: mid code, csa_rst high, comparator and half-unit cell off, through the logic's output resistance.
Vlow low 0 0
Vhigh high 0 {vdd}
Rclk low clk 1k
Rt5 high trim5 1k
Rt4 low trim4 1k
Rt3 low trim3 1k
Rt2 low trim2 1k
Rt1 low trim1 1k
Rt0 low trim0 1k
Rce low cmp_en 1k
Rcr high csa_rst 1k
Rdn low done 1k
.include benches/code_lines.spice

* In reset csa_out follows in. At fast_hot_highrc the operating point also has a solution with csa_out at the
* supply, which the direct Newton step and gmin stepping both land on. Nodes set near the input's level and gmin
* stepping without the direct step find the one that the channel reaches from its supply ramp. A point with
* csa_out more than 100 mV from in prints no figures.
.nodeset v(x)=0.45 v(y)=0.45 v(in)=0.45
.option noopiter

.control
set num_threads=1
op
let csa_out_v = v(x)
let op_gap = abs(v(x) - v(in))
ac dec 20 100 100meg
let vx1 = v(x)
let vy1 = v(y)
let iv1 = -i(Vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 100meg
let vx2 = v(x)
let vy2 = v(y)
let iv2 = -i(Vprobe)
let vx1 = ac1.vx1
let vy1 = ac1.vy1
let iv1 = ac1.iv1

* Two-port of the break: each side's admittance and transfer from the two injections.
let det = vx1*vy2 - vy1*vx2
let y_amp = (-iv1*vy2 - vy1*(1-iv2))/det
let k_amp = (vx1*(1-iv2) + vx2*iv1)/det
let y_fb = (iv1*vx2 - vx1*iv2)/(-det)
let k_fb = (vy1*iv2 - vy2*iv1)/(-det)
let loop = (k_amp + k_fb)/(y_amp + y_fb)
let loop_mag = abs(loop)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_unity when loop_mag=1 fall=1
meas ac ph_unity find loop_ph when loop_mag=1 fall=1
meas ac gain_50k find loop_db at=50e3
let pm_deg = 180 + ph_unity
let f_unity_mhz = f_unity/1e6
let loop_50k = gain_50k
if op1.op_gap lt 0.1
  echo "pm_deg = $&pm_deg"
  echo "f_unity_mhz = $&f_unity_mhz"
  echo "loop_db_50k = $&loop_50k"
end
echo "csa_out_v = $&op1.csa_out_v"
.endc
.end
