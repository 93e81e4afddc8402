baseline servo loop gain and phase margin, by double injection between the replica output and the OTA input
.param vac=1 iac=0 search=0 tcode=6 tsel=0

* SUPPLY AND DETECTOR
Vsupply vdd 0 {vdd}
Cdet in 0 20p
Ileak in 0 1n

* BLOCKS
* Wired as in the channel top. The shaper is assembled from its own three subcircuits, as the shaper cell
* does it, except that the replica output and the servo's sense input meet through the probe.
Xref vdd 0 ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau vtref
Xcsa vdd 0 in csa_out csa_out csa_rst ibp_csa ibn_csa csa
Xpath vdd 0 csa_out out vb cmp_en ib_shp tcode3 tcode2 tcode1 tcode0 tsel_q shaper_path
Xrep vdd 0 vb x ib_shp shaper_replica
Vprobe y x DC 0 AC {vac}
Iprobe 0 x DC 0 AC {iac}
Xservo vdd 0 vref y vb ib_shp shaper_servo
Xdac vdd 0 out ib_dac trim5 trim4 trim3 trim2 trim1 trim0 done trimdac
Xcmp vdd 0 out vref clk cmp_en comp ib_cmp comparator
Cw_csa_out csa_out 0 30f
Cw_out out 0 40f
Cadc out 0 2p

* PRODUCT CELL
* The shaper cell as built, on its own copy of the reference, so that the v_b of the assembly above can be
* checked against the cell's. Its csa_out is held near the CSA's resting level, which v_b does not depend on.
Xref_cell vdd 0 ibp_cell ibn_cell ib_shp_cell ib_dac_cell ib_cmp_cell ib_tau_cell vtref
Vcsa_cell csa_cell 0 0.56
Xcell vdd 0 csa_cell out_cell vref cmp_en ib_shp_cell tcode3 tcode2 tcode1 tcode0 tsel_q shaper

* BENCH SOURCES
Vref_source vref_source 0 0.6
Rref vref_source vref 5k

* LOGIC STATE
* After calibration by default: mid code, comparator off, through the logic's output resistance. search=1
* gives the state during the search, with the comparator on and R_d shunted onto v_b, which then carries
* C_d, C_dg and C_i as well.
Vlow low 0 0
Vhigh high 0 {vdd}
Vsearch search_level 0 {search*vdd}
Vdone done_level 0 {(1-search)*vdd}
Rclk low clk 1k
Rt5 high trim5 1k
Rt4 low trim4 1k
Rt3 low trim3 1k
Rt2 low trim2 1k
Rt1 low trim1 1k
Rt0 low trim0 1k
Rce search_level cmp_en 1k
Rcr low csa_rst 1k
Rdn done_level done 1k
.include benches/code_lines.spice

.control
set num_threads=1
op
let vb_v = v(vb)
let sense_err_mv = (v(x) - v(vref))*1000
let copy_err_mv = abs(v(xcell.vb) - v(vb))*1000
ac dec 20 1 1g
let vx1 = v(x)
let vy1 = v(y)
let iv1 = -i(Vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 1g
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

* A failed measure leaves its sentinel in place, and the figures built on it are not printed.
let sentinel = 1e9
let f_unity = sentinel
let ph_unity = sentinel
let gain_dc = sentinel
meas ac f_unity when loop_mag=1 fall=1
meas ac ph_unity find loop_ph when loop_mag=1 fall=1
meas ac gain_dc find loop_db at=10

* FIGURES
echo "vb_v = $&op1.vb_v"
echo "sense_err_mv = $&op1.sense_err_mv"
echo "copy_err_mv = $&op1.copy_err_mv"
* The loop figures stand only when the assembly matches the cell.
let copy_ok = 0
if op1.copy_err_mv lt 1
  let copy_ok = 1
end
if copy_ok eq 0
  let gain_dc = sentinel
  let ph_unity = sentinel
end
if gain_dc lt sentinel
  echo "loop_db_dc = $&gain_dc"
end
if ph_unity lt sentinel
  let pm_deg = 180 + ph_unity
  let f_unity_khz = f_unity / 1e3
  echo "pm_deg = $&pm_deg"
  echo "f_unity_khz = $&f_unity_khz"
end
.endc
.end
