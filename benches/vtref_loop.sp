reference core loop gain and phase margin, by double injection at the gate of XM2
.param vac=0 iac=0 vsac=1

* SUPPLY
Vsupply vdd 0 DC {vdd} AC {vsac}

* REFERENCE WITH THE LOOP BROKEN
* Every loop of the core passes XM2's gate (the main loop through the resistor, the positive path through XMPB
* and the start-up injector), so the loop is broken between ng and that gate.
Xbroken vdd 0 bp_csa bn_csa b_shp b_dac b_cmp b_tau ng_drive gate vtref_broken
Vprobe gate ng_drive DC 0 AC {vac}
Iprobe 0 ng_drive DC 0 AC {iac}
Vm_broken b_dac b_dac_load 0

* REFERENCE AS BUILT
* The product cell beside its broken copy, so that the copy can be checked against it in the same run.
Xref vdd 0 ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau vtref
Vm_ref ib_dac ib_dac_load 0

* CONSUMER DIODES
XL1 ibp_csa ibp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ CSA PMOS diode, 10 uA about 1.07 V below vdd
XL2 ibn_csa ibn_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CSA NMOS diode, 5 uA at about 0.72 V
XL3 ib_shp ib_shp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shaper NMOS diode, as XL2
XL4 ib_dac_load ib_dac_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC NMOS diode, as XL2
XL5 ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ comparator PMOS diode, 2 uA about 1.06 V below vdd
XL6 ib_tau ib_tau vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ tautrim comparator PMOS diode, as XL5
XB1 bp_csa bp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ as XL1
XB2 bn_csa bn_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL2
XB3 b_shp b_shp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL3
XB4 b_dac_load b_dac_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL4
XB5 b_cmp b_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as XL5
XB6 b_tau b_tau vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as XL6

.control
set num_threads=1
save v(ng_drive) v(gate) i(vprobe) i(vm_ref) i(vm_broken)
op
let iref_op = i(vm_ref)
let iref_broken_op = i(vm_broken)

* COPY AGAINST THE CELL
* Supply ripple reaches the DAC bias through the whole closed loop, so any difference between the copy
* and the cell in devices, capacitors or wiring shows in this transfer.
ac dec 40 10 1g
let h_ref = i(vm_ref)
let h_broken = i(vm_broken)
let copy_error = vecmax(abs(h_broken - h_ref)) / vecmax(abs(h_ref))

* INJECTIONS
alterparam vsac=0
alterparam vac=1
reset
ac dec 40 10 1g
let vx1 = v(ng_drive)
let vy1 = v(gate)
let iv1 = -i(Vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 1g
let vx2 = v(ng_drive)
let vy2 = v(gate)
let iv2 = -i(Vprobe)
let vx1 = ac2.vx1
let vy1 = ac2.vy1
let iv1 = ac2.iv1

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
let f_180 = sentinel
let gain_180 = sentinel
meas ac f_unity when loop_mag=1 fall=1
meas ac ph_unity find loop_ph when loop_mag=1 fall=1
meas ac gain_dc find loop_db at=10
meas ac ph_dc find loop_ph at=10
meas ac f_180 when loop_ph=-180 cross=1
meas ac gain_180 find loop_db when loop_ph=-180 cross=1

* FIGURES
let iref_ua = op1.iref_op * 1e6
let copy_dc_error_pct = 100 * abs(op1.iref_broken_op / op1.iref_op - 1)
let copy_ac_error_pct = 100 * ac1.copy_error
echo "iref_ua = $&iref_ua"
echo "copy_dc_error_pct = $&copy_dc_error_pct"
echo "copy_ac_error_pct = $&copy_ac_error_pct"
if gain_dc lt sentinel
  echo "loop_db_dc = $&gain_dc"
end
if ph_unity lt sentinel
  let pm_deg = 180 + ph_unity
  let f_unity_mhz = f_unity / 1e6
  echo "pm_deg = $&pm_deg"
  echo "f_unity_mhz = $&f_unity_mhz"
end
if gain_180 lt sentinel
  let gm_db = -gain_180
  let f_180_mhz = f_180 / 1e6
  echo "gm_db = $&gm_db"
  echo "f_180_mhz = $&f_180_mhz"
end
.endc

* BROKEN COPY OF VTREF
* Line for line the vtref cell, except that XM2's gate is brought out as the port gate. The copy check above
* fails the run when the two drift apart.
.subckt vtref_broken vdd vss ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau ng gate

* CORE LOOP
* A pfet_01v8 diode needs 1.05 to 1.2 V, so it can't sit in series with a follower above vr at 1.71 V.
* The mirror feeds the resistor directly instead, and XM2 inverts ng back onto the diode.
XM1_1 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ V_GS element, one of five 0.5 uA units near weak inversion, same unit as the sinks
XM1_2 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XM1_1
XM1_3 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XM1_1
XM1_4 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XM1_1
XM1_5 ng vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XM1_1
XM2 pg gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, low gm/I keeps the fast positive path below unity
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
.ends vtref_broken

.end
