// ----------------------------------------------------------------------------
// sar_ctrl_tb.sv   self-checking testbench of the controller
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real         PERIOD         = 62.5;
  localparam real         VREF           = 0.8;
  localparam real         LSB            = 1.6 / 1024.0;
  localparam real         DECISION_DELAY = 10.0;
  localparam logic [16:0] PLATES_INIT    = 17'h15555;
  localparam int          WAKE_CYCLES    = 16;
  localparam int          RANDOM_CODES   = 300;
  localparam int          SEED           = 1;
  localparam int          REPORT_LIMIT   = 20;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        q     = 1'b0;
  logic        qb    = 1'b1;
  logic        sample;
  logic        strobe;
  logic [16:0] ctlp;
  logic [16:0] ctln;
  logic [9:0]  data;
  logic        valid;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Reference comparator
  // ==========================================================================
  // The held sample is taken when sample falls, together with the plate state
  // at that instant, so the top plates move only with later plate switching.
  real         vin;
  real         held;
  logic [16:0] held_p;
  logic [16:0] held_n;

  function automatic real plate_units(int i);
    return (i == 0) ? 1.0 : real'(1 << ((i + 1) / 2 - 1));
  endfunction

  function automatic real top_difference();
    real moved = 0.0;
    for (int i = 0; i < 17; i++)
      moved += plate_units(i) * ((real'(ctlp[i]) - real'(held_p[i]))
                               - (real'(ctln[i]) - real'(held_n[i])));
    return held + VREF / 512.0 * moved;
  endfunction

  always @(negedge sample) begin
    held   = vin;
    held_p = ctlp;
    held_n = ctln;
  end

  always @(posedge strobe) begin
    #(DECISION_DELAY);
    q  = top_difference() > 0.0;
    qb = ~q;
  end

  // ==========================================================================
  // Stimulus list
  // ==========================================================================
  real inputs[$];
  int  codes[$];

  function automatic void add_code(int code, real fraction);
    inputs.push_back((real'(code) - 512.0 + fraction) * LSB);
    codes.push_back(code);
  endfunction

  function automatic void add_input(real volts, int code);
    inputs.push_back(volts);
    codes.push_back(code);
  endfunction

  // ==========================================================================
  // Reference model of the outputs
  // ==========================================================================
  int edges;        // rising edges since the release of reset
  int base;         // list entry of the first conversion since reset

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      edges <= 0;
    else
      edges <= edges + 1;

  // Plates after the falling edge of cycle last, for a given result
  task automatic plates_after(input logic [9:0] code, input int last,
                              output logic [16:0] p, output logic [16:0] n);
    p = PLATES_INIT;
    n = PLATES_INIT;
    for (int c = 4; c <= last && c <= 12; c++) begin
      logic decision;
      int   g;
      decision = code[13 - c];
      g        = 12 - c;
      if (c == 12) begin
        if (decision) p[0] = 1'b0;
        else          n[0] = 1'b0;
      end else if (decision) begin
        p[2 * g]     = 1'b0;
        n[2 * g - 1] = 1'b1;
      end else begin
        n[2 * g]     = 1'b0;
        p[2 * g - 1] = 1'b1;
      end
    end
  endtask

  task automatic expected(output logic e_sample, output logic e_strobe,
                          output logic [16:0] e_ctlp, output logic [16:0] e_ctln,
                          output logic [9:0] e_data, output logic e_valid);
    int  k, c;
    logic high = clk;

    e_sample = 1'b0;
    e_strobe = 1'b0;
    e_ctlp   = PLATES_INIT;
    e_ctln   = PLATES_INIT;
    e_data   = '0;
    e_valid  = 1'b0;
    if (!rst_n || edges == 0)
      return;

    if (edges <= WAKE_CYCLES) begin
      e_sample = edges % 2;
      return;
    end

    k = (edges - WAKE_CYCLES - 1) / 16;
    c = (edges - WAKE_CYCLES - 1) % 16;
    e_sample = high ? (c <= 3) : (c <= 2);
    e_strobe = high && c >= 4 && c <= 13;
    e_valid  = (c == 15);
    if (c >= 14)
      e_data = codes[base + k];
    else if (k > 0)
      e_data = codes[base + k - 1];
    if (c == 15 && !high)
      return;
    plates_after(codes[base + k], high ? c - 1 : c, e_ctlp, e_ctln);
  endtask

  // ==========================================================================
  // Checker
  // ==========================================================================
  int failures = 0;

  task automatic check(string point);
    logic        e_sample, e_strobe, e_valid;
    logic [16:0] e_ctlp, e_ctln;
    logic [9:0]  e_data;

    expected(e_sample, e_strobe, e_ctlp, e_ctln, e_data, e_valid);
    if (sample !== e_sample || strobe !== e_strobe || ctlp !== e_ctlp
        || ctln !== e_ctln || data !== e_data || valid !== e_valid) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL t=%0.1f ns edge %0d %s %s: sample %b/%b strobe %b/%b ctlp %h/%h ctln %h/%h data %0d/%0d valid %b/%b",
                 $realtime, edges, clk ? "high" : "low", point, sample, e_sample,
                 strobe, e_strobe, ctlp, e_ctlp, ctln, e_ctln, data, e_data,
                 valid, e_valid);
    end
  endtask

  // Each phase is checked just after its edge and just before the next one
  always @(clk) begin
    #2.0;
    check("early");
    #(PERIOD / 2 - 4.0);
    check("late");
  end

  // ==========================================================================
  // Sequence
  // ==========================================================================
  // The input of conversion k is applied at the rising edge of its cycle 0
  always @(posedge clk)
    if (rst_n && edges >= WAKE_CYCLES && (edges - WAKE_CYCLES) % 16 == 0)
      vin = inputs[base + (edges - WAKE_CYCLES) / 16];

  task automatic release_reset();
    @(negedge clk);
    #10.0;
    rst_n = 1'b1;
  endtask

  task automatic wait_conversions(int count);
    repeat (WAKE_CYCLES + 16 * count) @(posedge clk);
  endtask

  int fixed_codes[13] = '{0, 1, 2, 3, 510, 511, 512, 513, 514, 1020, 1021, 1022, 1023};

  int seed = SEED;
  int first_segment;

  initial begin
    vin    = 0.0;
    held   = 0.0;
    held_p = PLATES_INIT;
    held_n = PLATES_INIT;
    base   = 0;

    // Ends and mid-scale, each near both edges of its step and at its centre
    foreach (fixed_codes[i]) begin
      add_code(fixed_codes[i], 0.5);
      add_code(fixed_codes[i], 0.02);
      add_code(fixed_codes[i], 0.98);
    end

    // Overrange
    add_input( 1.0, 1023);
    add_input(-1.0, 0);
    first_segment = inputs.size();

    // Conversion cut short by reset
    add_code(700, 0.5);

    // Fixed-seed random codes
    repeat (RANDOM_CODES) begin
      int code;
      real fraction;
      code     = $random(seed) & 1023;
      fraction = 0.05 + 0.9 * real'($random(seed) & 1023) / 1024.0;
      add_code(code, fraction);
    end

    // Only its first cycles run, so the last entry is padding
    add_code(512, 0.5);

    // First segment
    #3.0 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    release_reset();
    wait_conversions(first_segment);

    // Reset in cycle 7, then a second wake-up
    repeat (7) @(posedge clk);
    #10.0 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    base = first_segment + 1;
    release_reset();
    wait_conversions(RANDOM_CODES);

    #(PERIOD);
    $display("conversions = %0d", inputs.size() - 2);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
