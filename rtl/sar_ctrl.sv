// ----------------------------------------------------------------------------
// sar_ctrl.sv   SAR conversion controller
// ----------------------------------------------------------------------------
module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        q,
    input  logic        qb,
    output logic        sample,
    output logic        strobe,
    output logic [16:0] ctlp,
    output logic [16:0] ctln,
    output logic [9:0]  data,
    output logic        valid
);

  // Bottom plates: ctl[2g] is half a of weight 2^g, ctl[2g-1] half b, ctl[0] the LSB unit.
  // A 1 connects the plate to VREF.
  localparam logic [16:0] PLATES_INIT = 17'h15555;
  localparam int          WAKE_CYCLES = 16;

  logic [4:0]  wake;
  logic [3:0]  cycle;
  logic        sample_rise;
  logic        sample_stop;
  logic        strobe_enable;
  logic [9:0]  result;
  logic        decision;

  // Wake-up and cycle count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake  <= 5'(WAKE_CYCLES);
      cycle <= 4'd15;
    end else if (wake != 0) begin
      wake <= wake - 5'd1;
    end else begin
      cycle <= cycle + 4'd1;
    end
  end

  // Track from the rising edge of cycle 0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sample_rise <= 1'b0;
    else if (wake != 0)
      sample_rise <= ~sample_rise;
    else
      sample_rise <= (cycle == 4'd15) || (cycle < 4'd3);
  end

  // Hold from the falling edge in cycle 3
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      sample_stop <= 1'b0;
    else
      sample_stop <= (wake == 0) && (cycle == 4'd3);
  end

  assign sample = sample_rise & ~sample_stop;

  // Strobe on the high phase of cycles 4 to 13
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      strobe_enable <= 1'b0;
    else
      strobe_enable <= (wake == 0) && (cycle >= 4'd3) && (cycle <= 4'd12);
  end

  assign strobe = clk & strobe_enable;

  // Decisions and split-capacitor switching on the falling edge
  assign decision = q & ~qb;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result <= '0;
      ctlp   <= PLATES_INIT;
      ctln   <= PLATES_INIT;
    end else if (wake == 0) begin
      if (cycle >= 4'd4 && cycle <= 4'd13)
        result[4'd13 - cycle] <= decision;

      if (cycle >= 4'd4 && cycle <= 4'd11) begin
        // the higher side drops its half a, the lower side raises its half b
        if (decision) begin
          ctlp[5'd2 * (5'd12 - 5'(cycle))]        <= 1'b0;
          ctln[5'd2 * (5'd12 - 5'(cycle)) - 5'd1] <= 1'b1;
        end else begin
          ctln[5'd2 * (5'd12 - 5'(cycle))]        <= 1'b0;
          ctlp[5'd2 * (5'd12 - 5'(cycle)) - 5'd1] <= 1'b1;
        end
      end else if (cycle == 4'd12) begin
        if (decision)
          ctlp[0] <= 1'b0;
        else
          ctln[0] <= 1'b0;
      end else if (cycle == 4'd15) begin
        ctlp <= PLATES_INIT;
        ctln <= PLATES_INIT;
      end
    end
  end

  // Output word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data  <= '0;
      valid <= 1'b0;
    end else begin
      if (wake == 0 && cycle == 4'd13)
        data <= result;
      valid <= (wake == 0) && (cycle == 4'd14);
    end
  end

endmodule
