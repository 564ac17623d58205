// -----------------------------------------------------------------------------
// spelk_dac.sv  real-number model of the Spelk DAC output
// -----------------------------------------------------------------------------
`timescale 1ns/1fs

module spelk_dac_model #(
  parameter string PARAMETERS = ""
) (
  input  logic        CLK,
  input  logic [11:0] SEL,
  output real         VDIFF
);

  // ---------------------------------------------------------------------------
  // Parameters, ideal unless a file names them
  // ---------------------------------------------------------------------------
  localparam int SEGMENTS = 12;

  // The units of a segment always switch together, so each segment is one
  // current: the sum of its units, steered to OUTP or OUTN.
  real current      [SEGMENTS];
  real conductance  [SEGMENTS];
  real skew_rise    [SEGMENTS];
  real skew_fall    [SEGMENTS];
  real impulse_rise [SEGMENTS];
  real impulse_fall [SEGMENTS];
  real load_p;
  real load_n;
  real tau;
  real delay;

  function automatic int weight (input int segment);
    return segment < 5 ? 1 << segment : 32;
  endfunction

  task automatic set_ideal;
    for (int s = 0; s < SEGMENTS; s++) begin
      current[s]      = weight(s) * 1.0e-3 / 255.0;
      conductance[s]  = 0.0;
      skew_rise[s]    = 0.0;
      skew_fall[s]    = 0.0;
      impulse_rise[s] = 0.0;
      impulse_fall[s] = 0.0;
    end
    load_p = 500.0;
    load_n = 500.0;
    tau    = 546.0 * 2.5e-12;
    delay  = 1.0e-9;
  endtask

  // A name ends in its segment index where it has one (current5)
  function automatic int index_start (input string name);
    int position;
    position = name.len();
    while (position > 0 && name[position - 1] >= "0" && name[position - 1] <= "9")
      position--;
    return position;
  endfunction

  // Lines of "name value" in SI units; an unknown name stops the run
  task automatic read_parameters (input string path);
    int    stream;
    int    count;
    int    index;
    int    indexed;
    int    start;
    string digits;
    string name;
    string base;
    real   value;
    stream = $fopen(path, "r");
    if (stream == 0) $fatal(1, "spelk_dac_model: cannot open parameter file %s", path);
    while (!$feof(stream)) begin
      count = $fscanf(stream, "%s %f\n", name, value);
      if (count == 2) begin
        start = index_start(name);
        if (start == 0 || start == name.len()) begin
          base  = name;
          index = -1;
        end else begin
          base   = name.substr(0, start - 1);
          digits = name.substr(start, name.len() - 1);
          index  = digits.atoi();
        end
        indexed = index >= 0 && index < SEGMENTS;
        // Icarus compares strings in case items wrongly, so the names are
        // told apart with if and ==
        if      (base == "current"      && indexed) current[index]      = value;
        else if (base == "conductance"  && indexed) conductance[index]  = value;
        else if (base == "skew_rise"    && indexed) skew_rise[index]    = value;
        else if (base == "skew_fall"    && indexed) skew_fall[index]    = value;
        else if (base == "impulse_rise" && indexed) impulse_rise[index] = value;
        else if (base == "impulse_fall" && indexed) impulse_fall[index] = value;
        else if (name == "load_p") begin load_p = value; indexed = 1; end
        else if (name == "load_n") begin load_n = value; indexed = 1; end
        else if (name == "tau")    begin tau    = value; indexed = 1; end
        else if (name == "delay")  begin delay  = value; indexed = 1; end
        else indexed = 0;
        if (!indexed) $fatal(1, "spelk_dac_model: unknown parameter %s in %s", name, path);
      end else if (count > 0) begin
        $fatal(1, "spelk_dac_model: unreadable line in %s after %s", path, name);
      end else if (count == 0) begin
        $fatal(1, "spelk_dac_model: unreadable line in %s", path);
      end
    end
    $fclose(stream);
    if (tau <= 0.0 || load_p <= 0.0 || load_n <= 0.0)
      $fatal(1, "spelk_dac_model: tau and both loads must be positive in %s", path);
    for (int s = 0; s < SEGMENTS; s++)
      if (delay + skew_rise[s] < 0.0 || delay + skew_fall[s] < 0.0)
        $fatal(1, "spelk_dac_model: segment %0d switches before its clock edge", s);
  endtask

  // ---------------------------------------------------------------------------
  // Output state
  // ---------------------------------------------------------------------------
  logic [SEGMENTS-1:0] steered;
  real                 level;
  real                 level_time;
  real                 target;

  // Each side is its load in parallel with the conductance of the segments
  // steered to it, fed by their currents at zero volts
  function automatic real settled (input logic [SEGMENTS-1:0] state);
    real current_p;
    real current_n;
    real conductance_p;
    real conductance_n;
    current_p = 0.0;
    current_n = 0.0;
    conductance_p = 0.0;
    conductance_n = 0.0;
    for (int s = 0; s < SEGMENTS; s++)
      if (state[s]) begin
        current_p += current[s];
        conductance_p += conductance[s];
      end else begin
        current_n += current[s];
        conductance_n += conductance[s];
      end
    return current_p * load_p / (1.0 + load_p * conductance_p)
         - current_n * load_n / (1.0 + load_n * conductance_n);
  endfunction

  function automatic real now;
    return $realtime * 1.0e-9;
  endfunction

  // Exact single-pole response between events
  function automatic real level_at (input real time_s);
    return target + (level - target) * $exp(-(time_s - level_time) / tau);
  endfunction

  // A slice's impulse passes through the output pole, so it enters as a
  // jump of impulse / tau and adds exactly its area
  task automatic switch_segment (input int segment, input logic state);
    level      = level_at(now());
    level_time = now();
    steered[segment] = state;
    level  += (state ? impulse_rise[segment] : impulse_fall[segment]) / tau;
    target  = settled(steered);
    VDIFF   = level;
  endtask

  // ---------------------------------------------------------------------------
  // Switching: SEL is registered on the falling edge and the latches move the
  // switches on the next rising edge, each slice after delay plus its skew
  // ---------------------------------------------------------------------------
  initial begin
    string path;
    set_ideal();
    if (!$value$plusargs("spelk_parameters=%s", path)) path = PARAMETERS;
    if (path != "") read_parameters(path);

    // reset code 128
    steered    = 12'b000111100000;
    target     = settled(steered);
    level      = target;
    level_time = 0.0;
    VDIFF      = level;
  end

  // The switch of each segment waits out its own delay, which is shorter
  // than a clock period
  for (genvar s = 0; s < SEGMENTS; s++) begin : segment
    logic state;
    always @(posedge CLK)
      if ((SEL[s] === 1'b0 || SEL[s] === 1'b1) && SEL[s] !== steered[s]) begin
        state = SEL[s];
        #((delay + (state ? skew_rise[s] : skew_fall[s])) * 1.0e9);
        switch_segment(s, state);
      end
  end

  // ---------------------------------------------------------------------------
  // Output and waveform table, as ngspice's wrdata writes time, clk and vdiff
  // ---------------------------------------------------------------------------
  // VDIFF follows the pole at a fixed step between events, so a reader of
  // the port sees the settling output. Rows lie half a step off every clock
  // edge, so the clock column crosses its half level exactly at the edge once
  // interpolated.
  initial begin
    string wave;
    real   step;
    int    stream;
    stream = 0;
    if (!$value$plusargs("spelk_step=%f", step)) step = 20.0e-12;
    if (step <= 0.0) $fatal(1, "spelk_dac_model: the output step must be positive");
    if ($value$plusargs("spelk_wave=%s", wave)) begin
      stream = $fopen(wave, "w");
      if (stream == 0) $fatal(1, "spelk_dac_model: cannot write %s", wave);
      $fdisplay(stream, " %-17s %-17s %-17s", "time", "clk", "vdiff");
    end
    #(step * 0.5e9);
    forever begin
      VDIFF = level_at(now());
      if (stream != 0)
        $fdisplay(stream, " %.10e %s%.10e %s%.10e", now(), " ", CLK === 1'b1 ? 1.0 : 0.0,
                  VDIFF < 0.0 ? "" : " ", VDIFF);
      #(step * 1.0e9);
    end
  end

endmodule
