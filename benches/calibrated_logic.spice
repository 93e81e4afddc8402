* Logic outputs after calibration, through the logic's output resistance: baseline trim at mid code with the
* half-unit cell on and the comparators off.
Vlow low 0 0
Vhigh high 0 {vdd}
Rclk low clk 1k
Rt5 high trim5 1k
Rt4 low trim4 1k
Rt3 low trim3 1k
Rt2 low trim2 1k
Rt1 low trim1 1k
Rt0 low trim0 1k
Rce low cmp_en 1k
Rcr low csa_rst 1k
Rdn high done 1k
Rte low tau_en 1k
.include benches/code_lines.spice
