.subckt shaper vdd vss csa_out out vref cmp_en ib

* DIFFERENTIATOR
XCd csa_out d sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C_d 1 pF, all MIM so it holds its value through large pulses; small, so the CSA's loaded loop gain stays above 8 in the band
XRd d vb vss sky130_fd_pr__res_high_po_0p35 l=6220 $ R_d 6.2 MOhm, tau_d near 6 us, four to five times tau_i so the CSA swing stays clear of the cascode edge
XMsh vb cmp_en_b d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shunts R_d while the comparator runs; PMOS because d rests near 1.3 V; minimum, so its charge at opening moves csa_out under 1 mV
XMshp cmp_en_b cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt driver
XMshn cmp_en_b cmp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INTEGRATOR
XRi d i vss sky130_fd_pr__res_high_po_0p35 l=3761 $ R_i 3.75 MOhm, tau_i near 1.25 us
XCi vss i vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=4.6 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ C_i 0.165 pF, all gate oxide, strongly inverted at 1.3 V; it moves a few percent against the resistor, where MIM would follow it

* FOLLOWER
XMsf vdd i s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt follower, about 11 uA, 1/gm near 5 kOhm
XMsfb s ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower bias 5 uA, one unit of the bias diode
XRls s out vss sky130_fd_pr__res_high_po_0p35 l=18 $ R_ls 18 kOhm, the trim DAC's current makes the baseline shift across it

* BASELINE SERVO
XMrf vdd vb srep vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica follower at half the main one's width and current, gate on v_b itself
XMrfb srep ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the follower bias
XRlsr srep outrep vss sky130_fd_pr__res_high_po_0p35 l=36 $ twice R_ls at half the current
XMrd outrep ib vss vss sky130_fd_pr__nfet_01v8 w=1.14 l=2 ad=0.33 as=0.33 pd=2.86 ps=2.86 $ 16 DAC units, half of the mid-code current, so the untrimmed baseline sits on vref at mid code
XMo1 o1 vref ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ servo pair, lvt for headroom at a 0.6 V common mode
XMo2 vb outrep ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMo4 vb o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMot ot ib vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ servo tail 3 uA, so v_b sinks the differentiator's current, 1/gm near 27 kOhm against R_d's 6.2 MOhm
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ C_vb 5 pF, dominant pole of the servo and low impedance for d above its band

* BIAS
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 5 uA from the reference

* WIRING ESTIMATES
Cw_out out vss 20f $ estimate, output net to the pad side
Cw_d d vss 15f $ estimate
.ends shaper
