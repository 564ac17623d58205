// -----------------------------------------------------------------------------
// logic_reset.sv  decoder outputs known after reset from an X start
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_reset;

  localparam real PERIOD = 20.0;

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic [7:0]  din   = 8'bx;
  logic [11:0] sel;
  logic [11:0] sel_n;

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

  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------
  // Each output bit is compared with 0 and 1 on its own. Icarus 13 returns 1
  // from $isunknown on a concatenation of known values, so neither $isunknown
  // nor a concatenation of the outputs is used.
  function automatic bit unknown (input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  bit [11:0] sel_unknown   = '0;
  bit [11:0] sel_n_unknown = '0;
  int        samples       = 0;

  task automatic sample (input string where);
    samples++;
    for (int i = 0; i < 12; i++) begin
      if (unknown(sel[i]) && !sel_unknown[i]) begin
        sel_unknown[i] = 1'b1;
        $display("UNKNOWN %t %s: SEL%0d = %b", $realtime, where, i, sel[i]);
      end
      if (unknown(sel_n[i]) && !sel_n_unknown[i]) begin
        sel_n_unknown[i] = 1'b1;
        $display("UNKNOWN %t %s: SELN%0d = %b", $realtime, where, i, sel_n[i]);
      end
    end
  endtask

  task automatic sample_cycles (input int cycles, input string where);
    repeat (cycles) begin
      @(posedge CLK) #1 sample(where);
      @(negedge CLK) #1 sample(where);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  int started_unknown = 0;

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // Nothing in the decoder may start known: an initial value would hide
    // a register that reset does not reach.
    repeat (2) @(negedge CLK);
    #1;
    for (int i = 0; i < 12; i++)
      if (unknown(sel[i]) && unknown(sel_n[i])) started_unknown++;
    $display("outputs unknown before reset = %0d of 12 pairs", started_unknown);
    if (started_unknown != 12)
      $fatal(1, "the decoder outputs are known before reset, so the test cannot start from X");

    // asserted in the high phase with DIN unknown
    @(posedge CLK) #4 RST_N = 1'b0;
    #1 sample("reset asserted");
    sample_cycles(3, "reset held");

    // released in the low phase, code on DIN from then on
    @(negedge CLK) #3 din = 8'd91;
    #2 RST_N = 1'b1;
    #1 sample("reset released");
    sample_cycles(4, "after release");

    // asserted again in the low phase while running
    @(negedge CLK) #4 RST_N = 1'b0;
    din = 8'bx;
    #1 sample("reset asserted again");
    sample_cycles(2, "reset held again");
    @(negedge CLK) #2 din = 8'd200;
    #3 RST_N = 1'b1;
    sample_cycles(3, "after second release");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(sel_unknown) + $countones(sel_n_unknown));
    $finish;
  end

endmodule
