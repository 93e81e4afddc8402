* One resistor as two chains in series: the kept one (fraction f) and the dropped one, which tsel high shorts.
* Each chain is a fixed part of 0.76 and binary segments of 0.04, 0.08, 0.16 and 0.32 of its share, so a
* code scales both chains alike and the 1 us mode keeps its fraction at every code. e is the equivalent
* length in um at code 6 (0.76 + 0.24); each segment is drawn 1.6 um short for its two heads. The switched
* segments sit at the top end, which is to be the end with the large capacitance, so that the switches'
* junctions add nothing to the time constant.
.subckt rtrim top bottom vdd vss t3 t2 t1 t0 sel e=1000 f=0.5

* CODE INVERTERS
Xinv3 vdd vss t3 t3_b rtrim_inverter
Xinv2 vdd vss t2 t2_b rtrim_inverter
Xinv1 vdd vss t1 t1_b rtrim_inverter
Xinv0 vdd vss t0 t0_b rtrim_inverter
Xinvs vdd vss sel sel_b rtrim_inverter

* kept chain, switched segments
XRk3 top k3 vss sky130_fd_pr__res_high_po_0p35 l={0.32*e*f-1.6}
XSk3 top k3 vdd vss t3_b t3 rtrim_tgate
XRk4 k3 k4 vss sky130_fd_pr__res_high_po_0p35 l={0.16*e*f-1.6}
XSk4 k3 k4 vdd vss t2_b t2 rtrim_tgate
XRk5 k4 k5 vss sky130_fd_pr__res_high_po_0p35 l={0.08*e*f-1.6}
XSk5 k4 k5 vdd vss t1_b t1 rtrim_tgate
XRk6 k5 n1 vss sky130_fd_pr__res_high_po_0p35 l={0.04*e*f-1.6}
XSk6 k5 n1 vdd vss t0_b t0 rtrim_tgate

* dropped chain, shorted by tsel
XRd3 n1 d3 vss sky130_fd_pr__res_high_po_0p35 l={0.32*e*(1-f)-1.6}
XSd3 n1 d3 vdd vss t3_b t3 rtrim_tgate
XRd4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l={0.16*e*(1-f)-1.6}
XSd4 d3 d4 vdd vss t2_b t2 rtrim_tgate
XRd5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l={0.08*e*(1-f)-1.6}
XSd5 d4 d5 vdd vss t1_b t1 rtrim_tgate
XRd6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l={0.04*e*(1-f)-1.6}
XSd6 d5 d6 vdd vss t0_b t0 rtrim_tgate
XRd1 d6 d1 vss sky130_fd_pr__res_high_po_0p35 l={0.38*e*(1-f)-1.6}
XRd2 d1 n2 vss sky130_fd_pr__res_high_po_0p35 l={0.38*e*(1-f)-1.6}
XSsel n1 n2 vdd vss sel sel_b rtrim_tgate

* kept chain, fixed part
XRk1 n2 k1 vss sky130_fd_pr__res_high_po_0p35 l={0.38*e*f-1.6}
XRk2 k1 bottom vss sky130_fd_pr__res_high_po_0p35 l={0.38*e*f-1.6}
.ends rtrim

* A segment is shorted while its code bit is low. At the shaper's 1.3 V nodes the PMOS carries, 0.9 to 1.5 kOhm
* over the corners, a twentieth of the smallest segment; at the replica's 0.65 V the NMOS carries, 1.5 to
* 4.1 kOhm, so four closed gates add at most 0.8% to the replica's R_i against the shaper's. Each gate puts
* about 3 fF of junction and 1.5 fF of overlap on either side, and 9 fF of channel while on, which is why the
* switched segments sit at the chain's large-capacitance end.
.subckt rtrim_tgate a b vdd vss on on_b
XMn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp a on_b b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends rtrim_tgate

.subckt rtrim_inverter vdd vss in out
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends rtrim_inverter
