// -----------------------------------------------------------------------------
// logic_bench.sv  self-checking decoder testbench around the DAC model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_bench;

  localparam real PERIOD      = 20.0;
  localparam real LSB         = 1.0 / 255.0;
  localparam real TOLERANCE   = 0.1 * LSB;
  localparam int  RESET_CODE  = 128;

  // ---------------------------------------------------------------------------
  // Device and model
  // ---------------------------------------------------------------------------
  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic [7:0]  din   = 8'd0;
  logic [11:0] sel;
  logic [11:0] sel_n;
  real         vdiff;

  spelk_decoder dut (
    .CLK   (CLK),     .RST_N (RST_N),
    .DIN0  (din[0]),  .DIN1  (din[1]),  .DIN2  (din[2]),  .DIN3  (din[3]),
    .DIN4  (din[4]),  .DIN5  (din[5]),  .DIN6  (din[6]),  .DIN7  (din[7]),
    .SEL0  (sel[0]),  .SEL1  (sel[1]),  .SEL2  (sel[2]),  .SEL3  (sel[3]),
    .SEL4  (sel[4]),  .SEL5  (sel[5]),  .SEL6  (sel[6]),  .SEL7  (sel[7]),
    .SEL8  (sel[8]),  .SEL9  (sel[9]),  .SEL10 (sel[10]), .SEL11 (sel[11]),
    .SELN0 (sel_n[0]),  .SELN1 (sel_n[1]),  .SELN2 (sel_n[2]),  .SELN3 (sel_n[3]),
    .SELN4 (sel_n[4]),  .SELN5 (sel_n[5]),  .SELN6 (sel_n[6]),  .SELN7 (sel_n[7]),
    .SELN8 (sel_n[8]),  .SELN9 (sel_n[9]),  .SELN10 (sel_n[10]), .SELN11 (sel_n[11])
  );

  spelk_dac_model model (.CLK(CLK), .SEL(sel), .VDIFF(vdiff));

  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------
  // Written apart from the decoder: thermometer segment i is on from code
  // 32 (i + 1) upwards, and the binary segments are the code modulo 32.
  function automatic logic [11:0] expected_select (input int code);
    logic [11:0] select;
    select[4:0] = code % 32;
    for (int i = 0; i < 7; i++)
      select[5 + i] = (code >= 32 * (i + 1));
    return select;
  endfunction

  function automatic real expected_level (input int code);
    return -0.5 + code * LSB;
  endfunction

  // codes in flight: registered on the rising edge, decoded on the falling
  // edge, switched by the model on the next rising edge
  int registered = -1;
  int decoded    = -1;
  int switched   = -1;

  always @(posedge CLK or negedge RST_N)
    if (!RST_N) registered <= RESET_CODE;
    else        registered <= din;

  always @(negedge CLK or negedge RST_N)
    if (!RST_N) decoded <= RESET_CODE;
    else        decoded <= registered;

  always @(posedge CLK)
    switched <= decoded;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;

  task automatic check_outputs (input int code, input string where);
    logic [11:0] select;
    if (code < 0) return;
    select = expected_select(code);
    for (int i = 0; i < 12; i++) begin
      checks += 2;
      if (sel[i] !== select[i]) begin
        failures++;
        $display("FAIL %t %s: SEL%0d = %b, code %0d wants %b", $realtime, where, i, sel[i], code, select[i]);
      end
      if (sel_n[i] !== ~select[i]) begin
        failures++;
        $display("FAIL %t %s: SELN%0d = %b, code %0d wants %b", $realtime, where, i, sel_n[i], code, ~select[i]);
      end
    end
  endtask

  task automatic check_level (input int code);
    real error;
    if (code < 0) return;
    error = vdiff - expected_level(code);
    checks++;
    if (error > TOLERANCE || error < -TOLERANCE) begin
      failures++;
      $display("FAIL %t model: VDIFF = %.6f V, code %0d wants %.6f V", $realtime, vdiff, code, expected_level(code));
    end
  endtask

  // time of each output's last change, and its changes since the last check
  realtime changed_at [12];
  int      changes    [12];
  realtime falling_at = 0;
  realtime reset_at   = -1;

  for (genvar i = 0; i < 12; i++) begin : watch
    always @(sel[i]) begin
      changed_at[i] = $realtime;
      changes[i]++;
    end
  end

  always @(negedge RST_N) begin
    reset_at = $realtime;
    #1 check_outputs(RESET_CODE, "reset asserted");
  end

  // Every output that moves in a cycle must move once, on the falling edge,
  // so the binary and thermometer segments reach the latches together.
  always @(negedge CLK) begin
    falling_at = $realtime;
    #1;
    check_outputs(decoded, "after falling edge");
    if (reset_at < falling_at - PERIOD)
      for (int i = 0; i < 12; i++) begin
        if (changes[i] == 0) continue;
        checks++;
        if (changes[i] > 1 || changed_at[i] != falling_at) begin
          failures++;
          $display("FAIL %t edge: SEL%0d changed %0d times, last at %t, not on the falling edge at %t",
                   $realtime, i, changes[i], changed_at[i], falling_at);
        end
      end
    for (int i = 0; i < 12; i++) changes[i] = 0;
  end

  // outputs held across the rising edge, model settled just before it
  always @(posedge CLK) begin
    #1 check_outputs(decoded, "after rising edge");
  end

  always @(negedge CLK) begin
    #(PERIOD / 2 - 0.5);
    check_outputs(decoded, "before rising edge");
    check_level(switched);
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  int applied = 0;

  // DIN moves 2 ns after the rising edge, well inside the input window
  task automatic apply (input int code);
    @(posedge CLK);
    #2 din = code;
    applied++;
  endtask

  task automatic transition (input int from, input int to);
    apply(from);
    apply(from);
    apply(to);
    apply(to);
    apply(from);
    apply(from);
  endtask

  int seed = 20250;

  initial begin : run
    int code;

    $timeformat(-9, 2, " ns", 0);

    // reset from power-up, held for three cycles with a code on DIN
    din = 8'd37;
    #3 RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #(PERIOD / 4) RST_N = 1'b1;
    apply(37);
    apply(37);

    // every code in both directions
    for (code = 0; code <= 255; code++) apply(code);
    for (code = 255; code >= 0; code--) apply(code);

    // major carries both ways, then full scale
    for (int n = 0; n < 8; n++) transition((1 << n) - 1, 1 << n);
    transition(0, 255);
    transition(127, 129);

    // random codes from a fixed seed
    repeat (512) apply($unsigned($random(seed)) % 256);

    // reset in the low phase while running, then released mid-cycle
    apply(200);
    apply(3);
    @(negedge CLK);
    #4 RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #(PERIOD / 4) RST_N = 1'b1;
    apply(250);
    apply(250);
    apply(0);

    // drain the pipeline to the model
    repeat (4) @(posedge CLK);
    $display("codes applied = %0d", applied);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
