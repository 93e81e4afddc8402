.subckt shaper vdd vss csa_out out vref cmp_en ib tcode3 tcode2 tcode1 tcode0 tsel_q
* The servo's sense input is a pin of its own subcircuit, so that the servo stability bench can break the
* loop between the replica and the OTA.
Xpath vdd vss csa_out out vb cmp_en ib tcode3 tcode2 tcode1 tcode0 tsel_q shaper_path
Xrep vdd vss vb outrep ib shaper_replica
Xservo vdd vss vref outrep vb ib shaper_servo
.ends shaper

.subckt shaper_path vdd vss csa_out out vb cmp_en ib tcode3 tcode2 tcode1 tcode0 tsel_q

* DIFFERENTIATOR
* C_d holds the CSA's step while d returns, so no gate-oxide capacitor could stay inverted across it and it
* stays MIM. Gate oxide from d to vss sets a quarter of tau_d, a part that the MIM's corner does not move.
XCd1 csa_out d sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ C_d 2.24 pF in two halves; large, so R_d, R_i and their poly parasitics stay low, yet the CSA keeps 20 dB of loop gain at 50 kHz
XCd2 csa_out d sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCdg1 vss d vss vss sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ C_dg 0.70 pF of gate oxide, strongly inverted at d's 1.27 to 1.39 V; it moves under 0.3% over the corners, MIM 12%
XCdg2 vss d vss vss sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* R_d from d to v_b, 4.48 MOhm at tcode 6 (about 1 kOhm per um of res_high_po_0p35), switched segments at
* v_b, where C_vb swamps their junctions and the pulse moves the chain least.
XRd vb d vdd vss tcode3 tcode2 tcode1 tcode0 tsel_q rtrim e=4494 f=0.39

* R_D SHUNT
* d rises up to 0.13 V above a 1.71 V supply at full scale, so the shunt's n-well sits on d itself and
* no junction on d can be forward-biased.
XMsh vb cmp_en_b d d sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shunts R_d while the comparator runs; PMOS because d rests near 1.3 V; minimum, so its charge at opening moves csa_out under 1 mV
XMshp cmp_en_b cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt driver
XMshn cmp_en_b cmp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INTEGRATOR
* R_i from d to i, 1.25 MOhm at tcode 6, switched segments at d. At i their junctions and channels would add a
* tenth to C_i. d rises 0.13 V above a 1.71 V supply at most, too little to open a switch junction. tautrim
* copies this chain.
XRi d i vdd vss tcode3 tcode2 tcode1 tcode0 tsel_q rtrim e=1254 f=0.39
XCi vss i vss vss sky130_fd_pr__nfet_01v8 w=11 l=5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ C_i 0.43 pF, all gate oxide, strongly inverted at 1.3 V; under a seventh of the capacitance at d, so charging it draws little of the signal

* FOLLOWER
XMsf vdd i s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt follower, about 11 uA, 1/gm near 5 kOhm
XMsfb s ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower bias 5 uA, one unit of the bias diode
XRls s out vss sky130_fd_pr__res_high_po_0p35 l=18 $ R_ls 18 kOhm, the trim DAC's current makes the baseline shift across it

* BIAS
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 5 uA from the reference

* WIRING ESTIMATES
Cw_out out vss 20f $ estimate, output net to the pad side
Cw_d d vss 25f $ estimate, the net spans both C_d halves, C_dg, the resistor heads and the shunt's n-well
Cw_i i vss 10f $ estimate
.ends shaper_path

.subckt shaper_replica vdd vss vb outrep ib

* BASELINE REPLICA
XMrf vdd vb srep vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica follower at half the main one's width and current, gate on v_b itself
XMrfb srep ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the follower bias
XRlsr srep outrep vss sky130_fd_pr__res_high_po_0p35 l=36 $ twice R_ls at half the current
XMrd outrep ib vss vss sky130_fd_pr__nfet_01v8 w=1.14 l=2 ad=0.33 as=0.33 pd=2.86 ps=2.86 $ 16 DAC units, half of the mid-code current, so the untrimmed baseline sits on vref at mid code
.ends shaper_replica

.subckt shaper_servo vdd vss vref sense vb ib

* BASELINE SERVO
XMo1 o1 vref ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ servo pair, lvt for headroom at a 0.6 V common mode
XMo2 vb sense ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMo4 vb o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMot ot ib vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ servo tail 3 uA, so v_b sinks the differentiator's current, 1/gm near 27 kOhm against R_d's 4.4 MOhm
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ C_vb 5 pF, dominant pole of the servo and low impedance for d above its band
.ends shaper_servo
