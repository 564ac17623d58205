// -----------------------------------------------------------------------------
// spelk_decoder.sv  binary-to-thermometer decoder with retimed LSBs
// -----------------------------------------------------------------------------
module spelk_decoder (
  input  logic CLK,
  input  logic RST_N,
  input  logic DIN0,
  input  logic DIN1,
  input  logic DIN2,
  input  logic DIN3,
  input  logic DIN4,
  input  logic DIN5,
  input  logic DIN6,
  input  logic DIN7,
  output logic SEL0,
  output logic SEL1,
  output logic SEL2,
  output logic SEL3,
  output logic SEL4,
  output logic SEL5,
  output logic SEL6,
  output logic SEL7,
  output logic SEL8,
  output logic SEL9,
  output logic SEL10,
  output logic SEL11,
  output logic SELN0,
  output logic SELN1,
  output logic SELN2,
  output logic SELN3,
  output logic SELN4,
  output logic SELN5,
  output logic SELN6,
  output logic SELN7,
  output logic SELN8,
  output logic SELN9,
  output logic SELN10,
  output logic SELN11
);

  // ---------------------------------------------------------------------------
  // Segment map
  // ---------------------------------------------------------------------------
  localparam int          BINARY_BITS   = 5;
  localparam int          THERMO_BITS   = 7;
  localparam int          SEGMENTS      = BINARY_BITS + THERMO_BITS;
  localparam logic [7:0]  RESET_CODE    = 8'h80;

  function automatic logic [SEGMENTS-1:0] decode (input logic [7:0] code);
    logic [SEGMENTS-1:0] select;
    select[BINARY_BITS-1:0] = code[BINARY_BITS-1:0];
    for (int i = 0; i < THERMO_BITS; i++)
      select[BINARY_BITS+i] = (code[7:BINARY_BITS] > i);
    return select;
  endfunction

  localparam logic [SEGMENTS-1:0] RESET_SELECT = decode(RESET_CODE);

  // ---------------------------------------------------------------------------
  // Input register
  // ---------------------------------------------------------------------------
  logic [7:0] din;
  logic [7:0] code;

  assign din = {DIN7, DIN6, DIN5, DIN4, DIN3, DIN2, DIN1, DIN0};

  // RST_N is released without a synchronizer, so its rising edge must keep
  // recovery and removal time to both edges of CLK.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) code <= RESET_CODE;
    else        code <= din;

  // ---------------------------------------------------------------------------
  // Output register
  // ---------------------------------------------------------------------------
  logic [SEGMENTS-1:0] select;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) select <= RESET_SELECT;
    else        select <= decode(code);

  // SELN trails SEL by one inverter. The master latches sample both half a
  // period later, so one register serves the pair.
  logic [SEGMENTS-1:0] select_n;
  assign select_n = ~select;

  assign {SEL11, SEL10, SEL9, SEL8, SEL7, SEL6,
          SEL5,  SEL4,  SEL3, SEL2, SEL1, SEL0}   = select;
  assign {SELN11, SELN10, SELN9, SELN8, SELN7, SELN6,
          SELN5,  SELN4,  SELN3, SELN2, SELN1, SELN0} = select_n;

endmodule
