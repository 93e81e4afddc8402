// Single input and output vector around trim_search for d_cosim.
module trim_search_cosim (
  input  logic [2:0] in_vec,   // {clk, rst_n, comp}
  output logic [8:0] out_vec   // {trim[5:0], cmp_en, csa_rst, done}
);

  trim_search search (
    .clk     (in_vec[2]),
    .rst_n   (in_vec[1]),
    .comp    (in_vec[0]),
    .trim    (out_vec[8:3]),
    .cmp_en  (out_vec[2]),
    .csa_rst (out_vec[1]),
    .done    (out_vec[0])
  );

endmodule
