// ----------------------------------------------------------------------------
// sar_ctrl_reset_tb.sv   unknown outputs of the controller after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD         = 62.5;
  localparam real DECISION_DELAY = 10.0;
  localparam int  SEED           = 7;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        q     = 1'bx;
  logic        qb    = 1'bx;
  logic        sample;
  logic        strobe;
  logic [16:0] ctlp;
  logic [16:0] ctln;
  logic [9:0]  data;
  logic        valid;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Latch outputs
  // The latch state is unknown from power-up until its first strobe, so q and
  // qb stay x until then and the controller must not pass them on.
  int seed = SEED;

  always @(posedge strobe) begin
    #(DECISION_DELAY);
    q  = $random(seed) & 1;
    qb = ~q;
  end

  // ==========================================================================
  // Unknown output bits
  // ==========================================================================
  logic        checking = 1'b0;
  logic [46:0] unknown  = '0;
  wire  [46:0] outputs  = {sample, strobe, ctlp, ctln, data, valid};

  task automatic check();
    for (int i = 0; i < 47; i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("UNKNOWN t=%0.1f ns output bit %0d = %b", $realtime, i, outputs[i]);
      end
  endtask

  always @(clk)
    if (checking) begin
      #1.0;
      check();
      #(PERIOD / 4 - 1.0);
      check();
      #(PERIOD / 4 - 2.0);
      check();
    end

  // ==========================================================================
  // Sequence
  // ==========================================================================
  initial begin
    // Reset from an unknown state, with the clock high
    #40.0 rst_n = 1'b0;
    #1.0 checking = 1'b1;
    check();
    repeat (4) @(posedge clk);
    @(negedge clk);
    #10.0 rst_n = 1'b1;

    // Wake-up and four conversions
    repeat (16 + 4 * 16) @(posedge clk);

    // Reset in cycle 9 with the latch unknown again, then two conversions
    repeat (9) @(posedge clk);
    #5.0 rst_n = 1'b0;
    q  = 1'bx;
    qb = 1'bx;
    #1.0 check();
    repeat (3) @(posedge clk);
    @(negedge clk);
    #10.0 rst_n = 1'b1;
    repeat (16 + 2 * 16) @(posedge clk);

    #(PERIOD);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
