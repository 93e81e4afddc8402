.subckt comparator vdd vss inp inn clk cmp_en comp ib

* ENABLE AND CLOCK
* The NOR sees clk first. With en_b high its pull-up is open, so a slow clock edge draws no current while disabled.
XMen_n en_b cmp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMen_p en_b cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, balanced
XMgate_pclk gate_mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, twice the inverter pfet
XMgate_pen clk_gated en_b gate_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, twice the inverter pfet
XMgate_nclk clk_gated clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMgate_nen clk_gated en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbuf1_n clk_buf1 clk_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbuf1_p clk_buf1 clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, balanced
XMbuf2_n clk_buf2 clk_buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbuf2_p clk_buf2 clk_buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, balanced
XMbuf3_n clk_latch clk_buf2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and four resets
XMbuf3_p clk_latch clk_buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced with XMbuf3_n

* PREAMP BIAS
XMdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=86 ps=86 $ wide, port near vdd - 0.85 V at 2 uA
XMenable tail_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, long enough to leak little when off
XMtail tail ib tail_top vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=86 ps=86 $ 1:1 with XMdiode, 2 uA

* PREAMP
* The pair sits in its own well so its source can ride 0.9 V above a 0.6 V input at slow_cold.
XMinp drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=116 as=116 pd=820 ps=820 $ 400 um2, offset sigma about 0.4 mV
XMinn drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=116 as=116 pd=820 ps=820 $ matches XMinp
XMcasc_p pre_p vss drain_p drain_p sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at vss holds the pair's drains against kickback
XMcasc_n pre_n vss drain_n drain_n sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMcasc_p
XRload_p pre_p vss vss sky130_fd_pr__res_high_po_0p35 l=449 $ 500 kOhm, 0.5 V at 1 uA, gain about 9
XRload_n pre_n vss vss sky130_fd_pr__res_high_po_0p35 l=449 $ matches XRload_p
* The latch tail's step at evaluation kicks its input gates by 0.3 V. These capacitors cut that tenfold and
* leave a 0.25 us time constant, short against the 10 us before each evaluation.
XCpre_p pre_p vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.47 pF
XCpre_n pre_n vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ matches XCpre_p

* STRONGARM LATCH
* Resets its outputs low while clk_latch is high. The side whose gate is lower wins, so latch_p rises when inp > inn.
XMsa_tail sa_tail clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, long enough to leak little when off
XMsa_inp sa_p pre_p sa_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17 ps=17 $ 8 um2, its offset divides by the preamp gain
XMsa_inn sa_n pre_n sa_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17 ps=17 $ matches XMsa_inp
XMsa_lp_p latch_p latch_n sa_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small regeneration pair
XMsa_lp_n latch_n latch_p sa_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small regeneration pair
XMsa_ln_p latch_p latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small regeneration pair
XMsa_ln_n latch_n latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small regeneration pair
XMsa_rst_op latch_p clk_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset, minimum
XMsa_rst_on latch_n clk_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset, minimum
XMsa_rst_ip sa_p clk_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset, minimum
XMsa_rst_in sa_n clk_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset, minimum

* SR LATCH
* NOR gates, because both latch outputs idle low during reset.
XMsr1_pa sr1_mid latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
XMsr1_pb hold_p hold_n sr1_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
XMsr1_na hold_p latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsr1_nb hold_p hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsr2_pa sr2_mid latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
XMsr2_pb hold_n hold_p sr2_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
XMsr2_na hold_n latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsr2_nb hold_n hold_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* OUTPUT
XMout_n comp hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the logic's input and its wire
XMout_p comp hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ balanced with XMout_n
Cwire_comp comp vss 10f $ estimated wire to the search logic

.ends comparator
