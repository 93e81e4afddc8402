* UNIT CURRENT CELL
.subckt trimdac_unit out dump on off bias casc vss
XMsink sink_drain bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 um2 for about 0.8% sigma(I)/I
XMcasc tail casc sink_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, small Vdsat for out down to 0.45 V
XMout out on tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least feedthrough to out
XMdump dump off tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMout
.ends trimdac_unit

* HALF UNIT CELL
* Two unit sinks in series halve the current and keep the unit's geometry for matching.
.subckt trimdac_half out dump on off bias casc vss
XMsink_top sink_drain bias sink_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink geometry
XMsink_bottom sink_mid bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink geometry
XMcasc tail casc sink_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the unit
XMout out on tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in the unit
XMdump dump off tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in the unit
.ends trimdac_half

* SWITCH DRIVER
* Two inverters give the out switch (on) and the dump switch (off) from one logic input.
.subckt trimdac_driver vdd vss bit on off
XMn1 off bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one gate load for the logic
XMp1 off bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges
XMn2 on off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives at most 32 switch gates
XMp2 on off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges
.ends trimdac_driver

.subckt trimdac vdd vss out ib trim5 trim4 trim3 trim2 trim1 trim0 half_en

* BIAS
* ib (5 uA) into 28 unit sinks sets the unit current to I_ib/28.
XMdiode_1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink geometry, one of 28, unit = I_ib/28
XMdiode_2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_5 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_8 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_9 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_10 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_11 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_12 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_13 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_14 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_15 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_16 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_17 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_18 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_19 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_20 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_21 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_22 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_23 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_24 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_25 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_26 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_27 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1
XMdiode_28 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMdiode_1

* CASCODE BIAS
* Two unit sinks feed a pfet mirror into a long diode that sits one sink Vds (about 0.33 V) above the cascode's Vgs.
XMreplica_1 pmirror ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink geometry, one of two, 0.36 uA together
XMreplica_2 pmirror ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMreplica_1
XMpdiode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, keeps XMreplica in saturation at 1.71 V
XMpsource casc pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMpdiode
XMcasc_diode casc casc casc_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series for Vgs near 0.95 V; w=0.42 at l=20 fails the ss model check
XMcasc_diode2 casc_mid casc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcasc casc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds casc against the cascode drains' steps

* SWITCH DRIVERS
Xdrive5 vdd vss trim5 on5 off5 trimdac_driver
Xdrive4 vdd vss trim4 on4 off4 trimdac_driver
Xdrive3 vdd vss trim3 on3 off3 trimdac_driver
Xdrive2 vdd vss trim2 on2 off2 trimdac_driver
Xdrive1 vdd vss trim1 on1 off1 trimdac_driver
Xdrive0 vdd vss trim0 on0 off0 trimdac_driver
Xdrive_half vdd vss half_en on_half off_half trimdac_driver

* HALF UNIT
Xhalf out vdd on_half off_half ib casc vss trimdac_half

* BIT 0
Xb0u0 out vdd on0 off0 ib casc vss trimdac_unit

* BIT 1
Xb1u0 out vdd on1 off1 ib casc vss trimdac_unit
Xb1u1 out vdd on1 off1 ib casc vss trimdac_unit

* BIT 2
Xb2u0 out vdd on2 off2 ib casc vss trimdac_unit
Xb2u1 out vdd on2 off2 ib casc vss trimdac_unit
Xb2u2 out vdd on2 off2 ib casc vss trimdac_unit
Xb2u3 out vdd on2 off2 ib casc vss trimdac_unit

* BIT 3
Xb3u0 out vdd on3 off3 ib casc vss trimdac_unit
Xb3u1 out vdd on3 off3 ib casc vss trimdac_unit
Xb3u2 out vdd on3 off3 ib casc vss trimdac_unit
Xb3u3 out vdd on3 off3 ib casc vss trimdac_unit
Xb3u4 out vdd on3 off3 ib casc vss trimdac_unit
Xb3u5 out vdd on3 off3 ib casc vss trimdac_unit
Xb3u6 out vdd on3 off3 ib casc vss trimdac_unit
Xb3u7 out vdd on3 off3 ib casc vss trimdac_unit

* BIT 4
Xb4u0 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u1 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u2 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u3 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u4 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u5 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u6 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u7 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u8 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u9 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u10 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u11 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u12 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u13 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u14 out vdd on4 off4 ib casc vss trimdac_unit
Xb4u15 out vdd on4 off4 ib casc vss trimdac_unit

* BIT 5
Xb5u0 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u1 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u2 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u3 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u4 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u5 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u6 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u7 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u8 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u9 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u10 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u11 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u12 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u13 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u14 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u15 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u16 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u17 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u18 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u19 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u20 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u21 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u22 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u23 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u24 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u25 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u26 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u27 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u28 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u29 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u30 out vdd on5 off5 ib casc vss trimdac_unit
Xb5u31 out vdd on5 off5 ib casc vss trimdac_unit

* WIRING
* Estimated wire loads across the 64-cell array, not extracted.
Cwire_out out vss 30f
Cwire_ib ib vss 20f
Cwire_casc casc vss 20f

.ends trimdac
