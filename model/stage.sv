// Real-number model of the SICARD front stage.
// The input is held with its kT/C noise when p1 falls, and after p2 rises
// each comparator decides in a time that grows as its overdrive falls. Once
// the DAC lines move, the inner follower settles towards the closed-loop
// charge balance, slewing and then with one time constant, and the replica
// follows it into its load. Parameters come from block simulations at one
// corner (+stage_parameters=FILE); the defaults are the typical corner's.

`timescale 1ns / 1fs

module stage_model #(
  parameter int    SEED = 1,
  parameter bit    NOISE = 1'b1,
  parameter string PARAMETERS = ""
) (
  input  logic       p1,
  input  logic       p2,
  input  real        vin,
  input  logic [5:0] up,
  input  logic [5:0] dn,
  output logic [5:0] t,
  output logic [5:0] ready,
  output logic       late,
  output real        residue
);

  localparam real VREF = 0.5;
  localparam real STEP_NS = 0.02;
  localparam real REFRESH_NS = 0.5;
  localparam int  TABLE_SIZE = 512;

  // parameters of the corner, volts and nanoseconds
  real dac_weight [6] = '{0.5, 0.5, 0.5, 0.5, 0.5, 0.5};
  real loop_gain = 3426.0;
  real tau = 1.892;
  real slew = 0.2549;
  real replica_offset = 0.0;
  real replica_slope = 0.0;
  real replica_tau = 0.541;
  real threshold [6] = '{-0.31325, -0.18825, -0.06325, 0.06275, 0.18825, 0.31275};
  real decision_time = 0.729;
  real regeneration = 0.034;
  real timeout = 1.724;
  real sample_noise = 82.5e-6;
  real amplifier_noise = 120.9e-6;
  real compression_level [TABLE_SIZE];
  real compression_error [TABLE_SIZE];
  int  compression_points = 0;

  // state of the conversion
  int          seed = SEED;
  bit          noise = NOISE;
  int unsigned cycle = 0;
  real         held = 0.0;
  real         output_noise = 0.0;
  real         overdrive [6] = '{default: 0.0};
  real         inner = 0.0;
  real         replica = 0.0;
  real         target = 0.0;
  real         state_time = 0.0;

  // parameter file
  initial begin
    string path;
    int    setting;
    path = PARAMETERS;
    void'($value$plusargs("stage_parameters=%s", path));
    if ($value$plusargs("stage_seed=%d", setting)) seed = setting;
    if ($value$plusargs("stage_noise=%d", setting)) noise = setting != 0;
    if (path != "") read_parameters(path);
    t = '0;
    ready = '0;
    late = 1'b0;
    replica = replica_of(0.0);
    residue = replica;
  end

  // Lines are "name value" or "name index value" in volts and seconds, and
  // "compression level error" for the table, in rising order of level.
  task automatic read_parameters(string path);
    int    file;
    string line;
    string name;
    int    index;
    real   value;
    real   second;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "stage_model: cannot read %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      void'($sscanf(line, "%s", name));
      case (name)
        "dac_weight", "threshold": begin
          if ($sscanf(line, "%s %d %f", name, index, value) != 3 || index < 1 || index > 6)
            $fatal(1, "stage_model: %s: cannot read '%s'", path, line);
          if (name == "dac_weight") dac_weight[index - 1] = value;
          else threshold[index - 1] = value;
        end
        "compression": begin
          if ($sscanf(line, "%s %f %f", name, value, second) != 3 || compression_points == TABLE_SIZE)
            $fatal(1, "stage_model: %s: cannot read '%s'", path, line);
          if (compression_points > 0 && value <= compression_level[compression_points - 1])
            $fatal(1, "stage_model: %s: compression levels must rise", path);
          compression_level[compression_points] = value;
          compression_error[compression_points] = second;
          compression_points++;
        end
        default: begin
          if ($sscanf(line, "%s %f", name, value) != 2)
            $fatal(1, "stage_model: %s: cannot read '%s'", path, line);
          case (name)
            "loop_gain": loop_gain = value;
            "tau": tau = value * 1e9;
            "slew": slew = value * 1e-9;
            "replica_offset": replica_offset = value;
            "replica_slope": replica_slope = value;
            "replica_tau": replica_tau = value * 1e9;
            "decision_time": decision_time = value * 1e9;
            "regeneration": regeneration = value * 1e9;
            "timeout": timeout = value * 1e9;
            "sample_noise": sample_noise = value;
            "amplifier_noise": amplifier_noise = value;
            default: $fatal(1, "stage_model: %s: unknown parameter %s", path, name);
          endcase
        end
      endcase
    end
    $fclose(file);
  endtask

  // The seed goes through a local copy. Handed to $dist_normal directly, it
  // came back unchanged from one sample to the next under Verilator 5.046.
  function automatic real gauss();
    int state;
    real value;
    state = seed;
    value = $dist_normal(state, 0, 1000000) / 1.0e6;
    seed = state;
    return value;
  endfunction

  // static error of the closed loop beyond the finite loop gain, from the
  // dc transfer; outside the table the end segments carry on
  function automatic real compression(real level);
    int k;
    if (compression_points < 2) return 0.0;
    k = 1;
    while (k < compression_points - 1 && compression_level[k] < level) k++;
    return compression_error[k - 1] + (compression_error[k] - compression_error[k - 1])
      * (level - compression_level[k - 1]) / (compression_level[k] - compression_level[k - 1]);
  endfunction

  function automatic real replica_of(real level);
    return (1.0 + replica_slope) * level + replica_offset;
  endfunction

  // Charge balance: a half unit at refp (up) or refn (dn) gives its sampled
  // charge to Cf, and one that floats keeps it.
  //   ideal = (1 + sum w_i) held - sum w_i s_i Vref, over the connected units
  //   inner = ideal T / (1 + T) + compression(ideal) + noise
  function automatic real settled_value();
    real gain;
    real ideal;
    gain = 1.0;
    ideal = 0.0;
    for (int i = 0; i < 6; i++) begin
      if (up[i] != dn[i]) begin
        gain += dac_weight[i];
        ideal -= dac_weight[i] * (up[i] ? VREF : -VREF);
      end
    end
    ideal += gain * held;
    return ideal * loop_gain / (1.0 + loop_gain) + compression(ideal) + gain * output_noise;
  endfunction

  // Inner follower: dy/dt = (target - y) / tau, at most slew. Replica:
  // dr/dt = (replica_of(y) - r) / replica_tau. Exact exponential steps.
  task automatic advance(real moment);
    real step;
    real error;
    real move;
    while (state_time < moment) begin
      step = moment - state_time < STEP_NS ? moment - state_time : STEP_NS;
      error = target - inner;
      move = error * (1.0 - $exp(-step / tau));
      if (move > slew * step) move = slew * step;
      if (move < -slew * step) move = -slew * step;
      inner += move;
      replica += (replica_of(inner) - replica) * (1.0 - $exp(-step / replica_tau));
      state_time += step;
    end
  endtask

  function automatic real decision_delay(real difference);
    real magnitude;
    real delay;
    magnitude = difference < 0.0 ? -difference : difference;
    if (magnitude < 1e-9) magnitude = 1e-9;
    delay = decision_time + regeneration * $ln(1e-3 / magnitude);
    if (delay < 0.1 * decision_time) delay = 0.1 * decision_time;
    // a latch still undecided 20 ns into p2 is left to decide then, so that
    // no decision outlives its cycle
    if (delay > 20.0) delay = 20.0;
    return delay;
  endfunction

  // sample
  always @(negedge p1) begin
    cycle++;
    held = vin;
    output_noise = 0.0;
    if (noise) begin
      held += sample_noise * gauss();
      output_noise = amplifier_noise * gauss();
    end
    for (int i = 0; i < 6; i++) overdrive[i] = vin - threshold[i];
  end

  // reset: comparators undecided, amplifier held at zero
  always @(posedge p1) begin
    t = '0;
    ready = '0;
    inner = 0.0;
    target = 0.0;
    replica = replica_of(0.0);
    state_time = $realtime;
    residue = replica;
  end

  // A decision that comes after the next p1 has started belongs to no cycle.
  for (genvar i = 0; i < 6; i++) begin : comparator
    always @(posedge p2) begin
      automatic int unsigned this_cycle = cycle;
      #(decision_delay(overdrive[i]));
      if (cycle == this_cycle && !p1) begin
        t[i] = overdrive[i] > 0.0;
        ready[i] = 1'b1;
      end
    end
  end

  always @(posedge p2) begin
    automatic int unsigned this_cycle = cycle;
    #(timeout);
    if (cycle == this_cycle && p2) late = 1'b1;
  end

  always @(negedge p2) late = 1'b0;

  // DAC lines: every move restarts the settling from where it stands
  always @(up, dn) begin
    for (int i = 0; i < 6; i++)
      if (up[i] && dn[i]) $error("stage_model: half unit %0d driven up and down at once", i + 1);
    if (p2 && (up | dn) != '0) begin
      advance($realtime);
      target = settled_value();
    end
  end

  // The residue output moves only on a grid a quarter step off the edges of
  // p2, so the value at the fall of p2 is that of the last refresh, and a
  // reader at that edge never races the model.
  always @(posedge p2) begin
    #(REFRESH_NS / 2);
    while (p2) begin
      advance($realtime);
      residue = replica;
      #(REFRESH_NS);
    end
  end

endmodule
