// Single input and output vector around topqcal_logic for d_cosim.
module topqcal_logic_cosim (
  input  logic [4:0]  in_vec,   // {clk, rst_n, tsel, comp, tcmp}
  output logic [14:0] out_vec   // {trim[5:0], tcode[3:0], tsel_q, cmp_en, tau_en, csa_rst, done}
);

  logic [5:0] trim;
  logic [3:0] tcode;
  logic       tsel_q;
  logic       cmp_en;
  logic       tau_en;
  logic       csa_rst;
  logic       done;

  topqcal_logic calibration (
    .clk   (in_vec[4]),
    .rst_n (in_vec[3]),
    .tsel  (in_vec[2]),
    .comp  (in_vec[1]),
    .tcmp  (in_vec[0]),
    .trim, .tcode, .tsel_q, .cmp_en, .tau_en, .csa_rst, .done
  );

  assign out_vec = {trim, tcode, tsel_q, cmp_en, tau_en, csa_rst, done};

endmodule
