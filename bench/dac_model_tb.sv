// -----------------------------------------------------------------------------
// dac_model_tb.sv  decoder and real-number model on a code sequence
// -----------------------------------------------------------------------------
`timescale 1ns/1fs

module dac_model_tb;

  // ---------------------------------------------------------------------------
  // Timing of the transistor benches
  // ---------------------------------------------------------------------------
  localparam real PERIOD     = 20.0;
  localparam real FIRST_EDGE = 10.0;
  localparam real RESET_END  = 2.0;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  din   = 8'd0;
  logic [11:0] sel;
  logic [11:0] sel_n;
  real         vdiff;

  // ---------------------------------------------------------------------------
  // Circuit
  // ---------------------------------------------------------------------------
  spelk_decoder decoder (
    .CLK(clk), .RST_N(rst_n),
    .DIN0(din[0]), .DIN1(din[1]), .DIN2(din[2]), .DIN3(din[3]),
    .DIN4(din[4]), .DIN5(din[5]), .DIN6(din[6]), .DIN7(din[7]),
    .SEL0(sel[0]), .SEL1(sel[1]), .SEL2(sel[2]), .SEL3(sel[3]),
    .SEL4(sel[4]), .SEL5(sel[5]), .SEL6(sel[6]), .SEL7(sel[7]),
    .SEL8(sel[8]), .SEL9(sel[9]), .SEL10(sel[10]), .SEL11(sel[11]),
    .SELN0(sel_n[0]), .SELN1(sel_n[1]), .SELN2(sel_n[2]), .SELN3(sel_n[3]),
    .SELN4(sel_n[4]), .SELN5(sel_n[5]), .SELN6(sel_n[6]), .SELN7(sel_n[7]),
    .SELN8(sel_n[8]), .SELN9(sel_n[9]), .SELN10(sel_n[10]), .SELN11(sel_n[11])
  );

  spelk_dac_model model (.CLK(clk), .SEL(sel), .VDIFF(vdiff));

  // ---------------------------------------------------------------------------
  // Clock and reset
  // ---------------------------------------------------------------------------
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial #(RESET_END) rst_n = 1'b1;

  // ---------------------------------------------------------------------------
  // Codes: one a line, each applied a half period before the edge that
  // samples it, and the run stops 1 ns after the last one reaches the output
  // ---------------------------------------------------------------------------
  initial begin
    string path;
    int    stream;
    int    code;
    int    count;
    int    index;
    if (!$value$plusargs("spelk_codes=%s", path)) $fatal(1, "dac_model_tb: no +spelk_codes=FILE");
    stream = $fopen(path, "r");
    if (stream == 0) $fatal(1, "dac_model_tb: cannot open %s", path);
    index = 0;
    while (!$feof(stream)) begin
      count = $fscanf(stream, "%d\n", code);
      if (count != 1) begin
        if (count == -1) break;
        $fatal(1, "dac_model_tb: unreadable code after %0d codes in %s", index, path);
      end
      if (code < 0 || code > 255) $fatal(1, "dac_model_tb: code %0d out of range in %s", code, path);
      #(index * PERIOD - $realtime);
      din = code[7:0];
      index++;
    end
    $fclose(stream);
    if (index == 0) $fatal(1, "dac_model_tb: %s holds no codes", path);
    #(FIRST_EDGE + (index + 1) * PERIOD + 1.0 - $realtime);
    $finish;
  end

endmodule
