.subckt tautrim vdd vss clk tau_en done tcode3 tcode2 tcode1 tcode0 tcmp ib

* CONTROL INVERTERS
Xinve vdd vss tau_en tau_en_b tautrim_inverter
Xinvd vdd vss done done_b tautrim_inverter

* DIVIDERS
* Both dividers hang from one switched node, so the drop across the switch scales every tap alike. Each is
* a string of 21 equal segments, so its taps are ratios that no corner moves.
XMtop top done vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ off once done is high; about 50 Ohm, 1 mV at the 21 uA of both strings
* Step string, 21 x 5.1 kOhm of the 1.41 um resistor, step tap at 8/21 of vdd. Its 25 kOhm source
* resistance is 2% of the replica chain, so it dilutes a code step by under 1%.
XRs1 top s1 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs2 s1 s2 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs3 s2 s3 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs4 s3 s4 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs5 s4 s5 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs6 s5 s6 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs7 s6 s7 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs8 s7 s8 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs9 s8 s9 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs10 s9 s10 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs11 s10 s11 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs12 s11 s12 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs13 s12 step vss sky130_fd_pr__res_high_po_1p41 l=20
XRs14 step s14 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs15 s14 s15 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs16 s15 s16 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs17 s16 s17 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs18 s17 s18 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs19 s18 s19 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs20 s19 s20 vss sky130_fd_pr__res_high_po_1p41 l=20
XRs21 s20 vss vss sky130_fd_pr__res_high_po_1p41 l=20
* Level string, 21 x 20 kOhm, threshold at 6/21 and start level at 4/21 of vdd. The replica charges from
* 4/21 towards 8/21 and meets 6/21 after ln 2 time constants.
XRl1 top l1 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl2 l1 l2 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl3 l2 l3 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl4 l3 l4 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl5 l4 l5 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl6 l5 l6 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl7 l6 l7 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl8 l7 l8 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl9 l8 l9 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl10 l9 l10 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl11 l10 l11 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl12 l11 l12 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl13 l12 l13 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl14 l13 l14 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl15 l14 thr vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl16 thr l16 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl17 l16 start vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl18 start l18 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl19 l18 l19 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl20 l19 l20 vss sky130_fd_pr__res_high_po_0p35 l=18.4
XRl21 l20 vss vss sky130_fd_pr__res_high_po_0p35 l=18.4

* REPLICA
* The shaper's R_i chain under the same code, switched end at the step, with its tsel switch held open. Its capacitor is 23% MIM and the
* rest gate oxide, the share by which the MIM corner moves the shaper's peaking. The oxide is an nfet_01v8
* with its gate on vdd and its channel on the node, so it stays inverted across the 0.33 to 0.65 V that the
* node spans, where a gate on the node would be depleted.
XMstep step tau_en chain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ step switch, 1.5 kOhm in series with 1.25 MOhm
XRrep chain cap vdd vss tcode3 tcode2 tcode1 tcode0 vss rtrim e=1254 f=0.39
XMstart cap tau_en_b start vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the node at the start level between charges; small, so its charge at opening moves the node under 0.1 mV
XCm cap vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF
XCo1 cap vdd cap vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ one of nine, about 0.95 pF each
XCo2 cap vdd cap vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=41.16 ps=41.16
XCo3 cap vdd cap vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=41.16 ps=41.16
XCo4 cap vdd cap vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=41.16 ps=41.16
XCo5 cap vdd cap vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=41.16 ps=41.16
XCo6 cap vdd cap vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=41.16 ps=41.16
XCo7 cap vdd cap vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=41.16 ps=41.16
XCo8 cap vdd cap vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=41.16 ps=41.16
XCo9 cap vdd cap vss sky130_fd_pr__nfet_01v8 w=14.5 l=5 ad=4.2 as=4.2 pd=30.16 ps=30.16 $ trimmed so that the code below the crossing is the code nearest the peaking centre

* COMPARATOR
* The second instance of the baseline comparator cell, enabled and biased until done. Enabling its preamp
* at each charge instead would kick the node by about 0.1 V through the input pair's gate.
XMbias ib_cell done_b ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias switch in the 2 uA line
Xcmp vdd vss cap thr clk done_b tcmp ib_cell comparator

* WIRING ESTIMATES
Cw_cap cap vss 20f $ estimate
Cw_thr thr vss 20f $ estimate
Cw_step chain vss 10f $ estimate
.ends tautrim

.subckt tautrim_inverter vdd vss in out
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tautrim_inverter
