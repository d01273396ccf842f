// Conversions through the stage model, an ideal decoder and the 8-bit backend

`timescale 1ns / 1fs

module stage_bench;

  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD = 50.0;

  logic       p1 = 1'b1;
  logic       p2 = 1'b0;
  real        vin = 0.0;
  logic [5:0] up;
  logic [5:0] dn;
  logic [5:0] t;
  logic [5:0] ready;
  logic       late;
  real        residue;
  logic [7:0] backend_code;
  int         decision = 0;

  stage_model stage (.*);
  backend backend (.p2(p2), .residue(residue), .code(backend_code));

  // ideal decoder: half unit i follows comparator i once all are ready or late
  always_comb begin
    if (p2 && (ready == '1 || late)) begin
      up = t;
      dn = ~t;
    end else begin
      up = '0;
      dn = '0;
    end
  end

  initial begin
    string mode;
    string levels_path;
    string out_path;
    int    points;
    int    cycles;
    real   amplitude;
    real   phase;
    real   levels [$];
    real   level;
    int    levels_file;
    int    out_file;
    int    count;
    int    code;

    // +mode=sine: +points, +cycles in the record, +amplitude in volts;
    // +mode=levels: one conversion a level of +levels; "vin d residue code"
    // a conversion to +out
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "stage_bench: no +mode");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "stage_bench: no +out");

    if (mode == "sine") begin
      if (!$value$plusargs("points=%d", points) || !$value$plusargs("cycles=%d", cycles)
          || !$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "stage_bench: a sine needs +points, +cycles and +amplitude");
      phase = 0.3;
      for (int k = 0; k < points; k++)
        levels.push_back(amplitude * $sin(2.0 * PI * cycles * k / points + phase));
    end else if (mode == "levels") begin
      if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "stage_bench: no +levels");
      levels_file = $fopen(levels_path, "r");
      if (levels_file == 0) $fatal(1, "stage_bench: cannot read %s", levels_path);
      while ($fscanf(levels_file, "%f", level) == 1) levels.push_back(level);
      $fclose(levels_file);
      if (levels.size() == 0) $fatal(1, "stage_bench: no level in %s", levels_path);
    end else begin
      $fatal(1, "stage_bench: unknown mode %s", mode);
    end

    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "stage_bench: cannot write %s", out_path);

    // p1 0 to 24 ns, p2 25 to 49 ns; the word is read just after p2 falls,
    // once the model has settled its residue at that edge
    count = 0;
    foreach (levels[k]) begin
      vin = levels[k];
      p1 = 1'b1;
      #24.0 p1 = 1'b0;
      #1.0 p2 = 1'b1;
      #24.0 decision = ($countones(up) - $countones(dn)) / 2;
      p2 = 1'b0;
      #0.001;
      code = 128 * (decision + 3) + int'(backend_code);
      $fdisplay(out_file, "%.9f %0d %.9f %0d", vin, decision, residue, code);
      count++;
      #(PERIOD - 49.001);
    end
    $fclose(out_file);
    $display("stage_bench: %0d conversions", count);
    $finish;
  end

endmodule
