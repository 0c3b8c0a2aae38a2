`timescale 1ns/1ps

// Sequencer and core model converting a coherent sine or a list of DC inputs
module model_top;

  localparam real PERIOD = 50.0;
  localparam real FULL_SCALE = 1.0;
  localparam real PI = 3.14159265358979323846;
  localparam int CYCLES_PER_CONVERSION = 20;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic q;
  logic [23:0] outputs;
  real vin = 0.0;

  sequencer sequencer (.inputs({clk, rst, q}), .outputs(outputs));
  areto_core core (.clk(clk), .phase1(outputs[23:18]), .phase2(outputs[17:11]), .vin(vin), .q(q));

  wire transfer = outputs[21];
  wire [9:0] data = outputs[10:1];
  wire valid = outputs[0];

  always #(PERIOD / 2) clk = !clk;

  real inputs[$];
  int codes_file;
  int written = 0;
  int next_input = 1;

  function automatic int greatest_divisor(input int a, input int b);
    while (b != 0) begin
      int remainder = a % b;
      a = b;
      b = remainder;
    end
    return a;
  endfunction

  function automatic int default_cycles(input int samples);
    int cycles = (samples + 5) / 10;
    if (cycles % 2 == 0)
      cycles = (10 * cycles > samples) ? cycles - 1 : cycles + 1;
    return (cycles < 1) ? 1 : cycles;
  endfunction

  // coherent sine
  task automatic sine_inputs();
    int samples, cycles;
    real dbfs, amplitude;
    if (!$value$plusargs("samples=%d", samples))
      samples = 4096;
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = default_cycles(samples);
    if (!$value$plusargs("amplitude_dbfs=%f", dbfs))
      dbfs = -0.5;
    if (samples < 2)
      $fatal(1, "+samples must be at least 2, got %0d", samples);
    if (cycles < 1 || 2 * cycles >= samples || greatest_divisor(cycles, samples) != 1)
      $fatal(1, "+cycles=%0d is not coherent with +samples=%0d: it must be below half of it and share no factor", cycles, samples);
    amplitude = FULL_SCALE / 2.0 * 10.0 ** (dbfs / 20.0);
    for (int n = 0; n < samples; n++)
      inputs.push_back(amplitude * $sin(2.0 * PI * cycles * n / samples));
    $display("sine: %0d samples, %0d cycles, %.3f dBFS", samples, cycles, dbfs);
  endtask

  // DC inputs, one a line
  task automatic dc_inputs();
    string path, line, word, rest;
    int file, number, count;
    real value;
    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "+mode=dc needs +inputs=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open inputs %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      count = $sscanf(line, "%s", word);
      if (count < 1 || word[0] == "#")
        continue;
      count = $sscanf(line, "%f %s", value, rest);
      if (count != 1)
        $fatal(1, "%s:%0d: expected one input in volts, read '%s'", path, number, line);
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0)
      $fatal(1, "no inputs in %s", path);
  endtask

  initial begin
    string mode, path;

    if (!$value$plusargs("mode=%s", mode))
      mode = "sine";
    if (mode == "sine")
      sine_inputs();
    else if (mode == "dc")
      dc_inputs();
    else
      $fatal(1, "+mode must be sine or dc, got '%s'", mode);

    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "+codes=FILE is required");
    codes_file = $fopen(path, "w");
    if (codes_file == 0)
      $fatal(1, "cannot write codes to %s", path);

    vin = inputs[0];
    #110 rst = 1'b0;
  end

  // next input once Cs has taken the present one
  always @(negedge transfer)
    if (!rst && next_input < inputs.size()) begin
      vin = inputs[next_input];
      next_input++;
    end

  // one code a VALID
  always @(negedge clk)
    if (!rst && valid) begin
      if ($isunknown(data))
        $fatal(1, "unknown DATA at conversion %0d", written);
      $fdisplay(codes_file, "%0d", data);
      written++;
      if (written == inputs.size()) begin
        $fclose(codes_file);
        $finish;
      end
    end

  // stop on a conversion that never finishes
  initial begin
    wait (inputs.size() > 0);
    #((inputs.size() + 3) * CYCLES_PER_CONVERSION * PERIOD + 2000.0);
    $fatal(1, "%0d of %0d codes after the time allowed", written, inputs.size());
  end

endmodule
