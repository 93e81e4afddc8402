.subckt vtref vdd vss ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau

* CORE LOOP
* A pfet_01v8 diode needs 1.05 to 1.2 V, so it can't sit in series with a follower above vr at 1.71 V.
* The mirror feeds the resistor directly instead, and XM2 inverts ng back onto the diode.
XM1_1 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ V_GS element, one of five 0.5 uA units near weak inversion, same unit as the sinks
XM1_2 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XM1_1
XM1_3 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XM1_1
XM1_4 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XM1_1
XM1_5 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XM1_1
XM2 pg ng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, low gm/I keeps the fast positive path below unity
XMP1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, 2.5 uA, wide for low V_SG
XMPA_1 vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of two mirror units, 5 uA together into the resistor
XMPA_2 vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ see XMPA_1
XMPB ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 2.5 uA into XM1
XR1 vr r1 vss sky130_fd_pr__res_high_po_0p35 l=22 $ five segments, about 115 kOhm for 5 uA at V_GS near 0.58 V
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=22 $ see XR1
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=22 $ see XR1
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=22 $ see XR1
XR5 r4 vss vss sky130_fd_pr__res_high_po_0p35 l=22 $ see XR1

* COMPENSATION
XCC ng vr sky130_fd_pr__cap_mim_m3_1 w=45 l=45 mult=1 $ about 4 pF Miller, phase margin 53 to 73 degrees over the corners

* START-UP
* The inverter watches the mirror gate and the injector charges ng, which can't lock the loop at a high current.
* XMSN stays at l=16: at l=20, on the model's bin edge, the slow_cold operating point failed with NaN.
XMSP sx pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong side, pulls sx high as soon as the mirror conducts
XMSN sx pg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak side, under 0.3 uA of static current
XMSI ng sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector, minimum width, on only while sx is low

* SOURCING OUTPUTS
XMO1_1 ibn_csa pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of two mirror units, 5 uA together
XMO1_2 ibn_csa pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ see XMO1_1
XMO2_1 ib_shp pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of two mirror units, 5 uA together
XMO2_2 ib_shp pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ see XMO2_1
XMO3_1 ib_dac pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of two mirror units, 5 uA together
XMO3_2 ib_dac pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ see XMO3_1

* SINKING OUTPUTS
XMO4_1 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 20 units of XM1's size, 10 uA together
XMO4_2 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_3 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_4 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_5 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_6 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_7 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_8 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_9 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_10 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_11 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_12 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_13 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_14 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_15 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_16 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_17 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_18 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_19 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO4_20 ibp_csa vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO4_1
XMO5_1 ib_cmp vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units of XM1's size, 2 uA together
XMO5_2 ib_cmp vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO5_1
XMO5_3 ib_cmp vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO5_1
XMO5_4 ib_cmp vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO5_1
XMO6_1 ib_tau vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, 2 uA for the tautrim comparator, switched off there after the search
XMO6_2 ib_tau vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO6_1
XMO6_3 ib_tau vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO6_1
XMO6_4 ib_tau vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMO6_1

* WIRE LOADS
* Estimates, not extracted: about 300 um of routing to each consumer block, and the gate lines across the mirror arrays.
CW1 ibp_csa vss 40f
CW2 ibn_csa vss 40f
CW3 ib_shp vss 40f
CW4 ib_dac vss 40f
CW5 ib_cmp vss 40f
CW8 ib_tau vss 40f
CW6 pg vss 15f
CW7 vr vss 15f
.ends vtref
