.subckt csa vdd vss in csa_out fb csa_rst ibp ibn

* INPUT DEVICE
XMin1 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ 1.5 mm at 360 uA in moderate inversion, gm near 8.5 mS; gate area near a third of the 20 pF detector for flicker noise; lvt puts in near 0.48 V, so the whole output swing sits 0.15 V lower, clear of the cascode at 1.71 V
XMin2 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin3 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin4 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin5 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin6 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin7 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin8 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin9 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin10 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin11 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin12 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin13 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin14 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMin15 nd in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48

* INPUT CASCODE
XMc1 fold vbn2 nd vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=15.95 as=15.95 pd=120.58 ps=120.58 $ cascode on the input drain, so the fold node sees only the folding source's ro
XMc2 fold vbn2 nd vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=15.95 as=15.95 pd=120.58 ps=120.58
XMc3 fold vbn2 nd vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=15.95 as=15.95 pd=120.58 ps=120.58
XMc4 fold vbn2 nd vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=15.95 as=15.95 pd=120.58 ps=120.58
XMc5 fold vbn2 nd vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=15.95 as=15.95 pd=120.58 ps=120.58

* FOLDING SOURCE
XMp1_1 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7 $ 48 units share 375 uA near weak inversion, V_dsat about 0.09 V, so the fold node can sit 0.17 V below vdd
XMp1_2 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_3 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_4 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_5 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_6 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_7 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_8 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_9 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_10 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_11 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_12 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_13 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_14 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_15 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_16 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_17 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_18 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_19 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_20 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_21 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_22 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_23 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_24 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_25 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_26 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_27 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_28 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_29 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_30 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_31 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_32 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_33 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_34 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_35 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_36 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_37 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_38 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_39 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_40 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_41 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_42 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_43 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_44 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_45 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_46 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_47 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7
XMp1_48 fold vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.7 ps=55.7

* OUTPUT BRANCH
XMp2 csa_out vbp2 fold vdd sky130_fd_pr__pfet_01v8 w=180 l=2 nf=12 ad=28.28 as=28.28 pd=210 ps=210 $ cascode at 15 uA deep in weak inversion; wide, because at w=60 its saturation voltage near 0.16 V at ss and -20 C cost the top of the swing its loop gain
XMn2 csa_out vbn2 nx vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NMOS cascode of the output sink, wide for a low V_GS, so the sink below keeps 0.1 V of margin with csa_out resting at 0.52 V
XMn1_1 nx vbn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 uA sink, three units of the bias diode
XMn1_2 nx vbn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn1_3 nx vbn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIAS
XMp0 ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ diode of the folding source, 10 uA from the reference; the 48 devices of w=45 carry about 375 uA at the fold node's V_SD
XMn0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the output sink, 5 uA from the reference
XRbf ibp vbp1f vdd sky130_fd_pr__res_high_po_0p35 l=10030 $ 10 MOhm, the folding source's gate must stay under 2 nV/rtHz in the band; drawn over an n-well on vdd, because its 0.19 pF to the substrate made vbp1f lag a supply step and moved the input 2.4 mV/V
XMbfsw ibp csa_rst vbp1f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the filter during reset, so the 0.6 ms time constant does not slow power-up
XCbf1 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 45 pF of PMOS gate to vdd, denser than MIM
XCbf2 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf3 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf4 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf5 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf6 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf7 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf8 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf9 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf10 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf11 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf12 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf13 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf14 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf15 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf16 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf17 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf18 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf19 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCbf20 vdd vbp1f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp3 vbn2r ibp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ copy of the diode current for the cascode gate
XMn3 vbn2r vbn2r vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low W/L diode, vbn2 near 0.96 V, which balances the output sink's two V_DS against the input device's
XMn4 vbp2r ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA copy for the PMOS cascode gate
XMp4 vbp2r vbp2r vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low W/L diode, sets the fold node near vdd - 0.17 V (measured at tt and slow_cold_lowrc); wider than before to make up for the wide XMp2's lower V_GS

* BIAS FILTERS
XRfn vbn2r vbn2 vss sky130_fd_pr__res_high_po_0p35 l=1003 $ 1 MOhm cascode-gate filters, their diodes' noise reached the input through the cascodes' gds
XCfn1 vss vbn2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 3 pF of gate
XCfn2 vss vbn2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRfs ibn vbn1 vss sky130_fd_pr__res_high_po_0p35 l=1003 $ 1 MOhm, filters the output sink's gate, whose diode noise reaches csa_out directly
XCfs1 vss vbn1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 3 pF of gate
XCfs2 vss vbn1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRfp vbp2r vbp2 vdd sky130_fd_pr__res_high_po_0p35 l=1003 $ 1 MOhm, as XRfn; over an n-well on vdd, as XRbf
XCfp1 vdd vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 3 pF of gate to vdd
XCfp2 vdd vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FEEDBACK
XCf fb in sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ C_f about 35 fF with its wiring and the reset path, centres the typical peak near 300 mV
XMf mf1 vg in vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M_f, saturated at the 1 nA leakage in weak inversion; short, so its replica charges its gate fast
XMfc fb vg mf1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ self-cascode on the same gate holds M_f's V_DS near 3 U_T, so its current rises about 2% over the full swing where a lone L=20 device rose 16%; narrow, to keep its overlap coupling from fb onto vg small
XMrst fb csa_rst rst_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset switch, minimum size for the least injection
XRrst rst_mid in vss sky130_fd_pr__res_high_po_0p35 l=5015 $ 5 MOhm in series with the reset switch, so the CSA in reset sees a zero and not unity feedback at its crossover
XCz rst_mid in sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ C_z across the reset resistor puts the zero near 0.3 MHz, well under the 2.1 to 3.3 MHz crossover in reset; it floats outside reset and adds nothing to in

* LEAKAGE LOOP
XMs1 ns1 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 150 nA for the nA chain; w=1 because narrower long devices fail the ss model check
XMs2a ns1 ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of three units, the replica source is a fourth
XMs2b ns1 ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2c ns1 ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3a ns3a ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, about 2.4 nA
XMs3b ns3 ns1 ns3a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4 ns3 ns3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of the nA stage, short so the tail copies it down tenfold
XMkt kt ns3 ktsw vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ integrator tail about 0.5 nA; with the knee's damping the loop settles in about 200 us
XMktsw ktsw rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail off during reset so the preset is not fought
XMka ka fb kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair, fb side, one unit
XMkb1 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ten units against one: balance at V_DS(M_f) = n U_T ln 10, about 83 mV, where M_f's knee gives 1.5 nS of damping for 0.04 nA of excess; gates on the input replica, because on in they add 10 fF across C_f through the tail node
XMkb2 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkb3 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkb4 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkb5 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkb6 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkb7 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkb8 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkb9 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkb10 vg in_rep kt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkpa ka ka vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror diode
XMkpb vg ka vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror output onto the integrator
XRlz vg lkz vss sky130_fd_pr__res_high_po_0p35 l=4012 $ 4 MOhm in series with the integrator puts a zero near 4 kHz, which damps the loop to 3 to 8% overshoot; the tail's 0.5 nA across it moves vg by only 2 mV during a pulse
XClk lkz in_rep sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 10 pF integrator in two halves, also divides the edge coupling from fb
XClkd lkz in_rep sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ both halves sit on the input replica, so M_f's gate follows its own source level and not the supply

* PRESET
XMpr in_rep ibp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2.4 uA
XMinr in_rep in_rep vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ input replica, gives the source level of M_f without touching in; 11% above the input's current density, because as a diode it sits at a higher V_DS and read 6 mV low at w=10
XMps2 vgr ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica current near 45 nA, one unit of the diode
XMfr1 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of M_f, 42 units of its own geometry so narrow-width shifts match; 44 nA presets the gate for 1.05 nA
XMfr2 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr3 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr4 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr5 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr6 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr7 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr8 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr9 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr10 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr11 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr12 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr13 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr14 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr15 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr16 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr17 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr18 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr19 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr20 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr21 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr22 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr23 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr24 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr25 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr26 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr27 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr28 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr29 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr30 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr31 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr32 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr33 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr34 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr35 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr36 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr37 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr38 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr39 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr40 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr41 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr42 frm vgr in_rep vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfrc1 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of the self-cascode, 40x
XMfrc2 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfrc3 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfrc4 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfrc5 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfrc6 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfrc7 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfrc8 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfrc9 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfrc10 vgr vgr frm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PRESET BUFFER
* The replica's 45 nA would take over 100 us to charge the 10 pF integrator, so a unity-gain buffer, on only
* in reset, copies vgr onto the integrator and so onto vg.
XMpra pr_m vgr pr_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, 8 um2 for about 2 mV sigma
XMprb lkz lkz pr_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, feedback side on the integrator plate, which vg meets through XRlz at no current while the integrator's tail is off
XMprl1 pr_m pr_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMprl2 lkz pr_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, output on the integrator plate
XMprt pr_tail ibn pr_sw vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA tail, one unit of the sink diode; 0.5 V/us on 10 pF
XMprsw pr_sw csa_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail switch, long so its leakage into vg stays far under the 0.5 nA integrator tail
XMprpu pr_m csa_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the mirror off outside reset
XMrbp rst_b csa_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset inverter
XMrbn rst_b csa_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends csa
