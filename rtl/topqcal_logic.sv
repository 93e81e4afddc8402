// Power-up calibration logic of the topqcal channel.
module topqcal_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tsel,     // low 2 us, high 1 us
  input  logic       comp,     // out above vref
  input  logic       tcmp,     // replica faster than its target
  output logic [5:0] trim,
  output logic [3:0] tcode,
  output logic       tsel_q,
  output logic       cmp_en,
  output logic       tau_en,
  output logic       csa_rst,
  output logic       done
);

  logic [4:0] cycle;

  reset_wait power_up (
    .clk, .rst_n, .tsel, .done, .cycle, .tsel_q, .csa_rst
  );

  shaping_search shaping (
    .clk, .rst_n, .cycle, .tcmp, .tcode, .tau_en
  );

  baseline_search baseline (
    .clk, .rst_n, .cycle, .comp, .trim, .cmp_en, .done
  );

endmodule
