// ----------------------------------------------------------------------------
// sar_ctrl_cosim.v   controller ports packed for d_cosim
// ----------------------------------------------------------------------------
// vlnggen reorders separate ports, so the controller is seen through packed
// vectors. d_cosim maps the first node of a vector to its leftmost bit, so the
// vectors are ascending and index 0 is the first node. The d_cosim shim shifts
// a 32-bit int to reach each bit, which aliases bits past 31, so the outputs
// are split into two vectors of at most 32 bits.
/* verilator lint_off ASCRANGE */
module sar_ctrl_cosim (
    input  wire [0:3]  pins_in,
    output wire [0:18] pins_out_0,
    output wire [0:27] pins_out_1
);

  sar_ctrl controller (
      .clk    (pins_in[0]),
      .rst_n  (pins_in[1]),
      .q      (pins_in[2]),
      .qb     (pins_in[3]),
      .sample (pins_out_0[0]),
      .strobe (pins_out_0[1]),
      .ctlp   (pins_out_0[2:18]),
      .ctln   (pins_out_1[0:16]),
      .data   (pins_out_1[17:26]),
      .valid  (pins_out_1[27])
  );

endmodule
/* verilator lint_on ASCRANGE */
