`timescale 1ns / 1ps

module pemtagcam_model (
    input  logic [16:0] wl,
    input  logic        wen,
    input  logic [15:0] wdata,
    input  logic [15:0] key,
    input  logic        search,
    input  logic [3:0]  trim,
    output logic [16:0] match
);

  localparam int WORDS = 17;
  localparam int BITS = 16;
  localparam int CODES = 16;

  // Typical corner, 1.8 V and 27 C, from the model bench's block runs. A
  // parameter file given as +model_parameters=FILE replaces any of them.
  real supply_v              = 1.8;
  real driver_delay_ns       = 0.28;
  real stack_onset_ns        = 0.06;
  real match_capacitance_ff  = 78.0;
  real timing_capacitance_ff = 84.0;
  real stack_current_ua      = 133.0;
  real timing_stacks         = 8.0;
  real trip_share            = 0.5;
  real strobe_delay_ns       = 0.20;
  real latch_base_ns         = 0.24;
  real latch_slope_ns        = 0.003;
  real latch_reference_mv    = 100.0;
  real full_droop_mv         = 10.0;
  // Critical charges from the strike and qcrit rows, not from block runs. In
  // standby only 28 fC is shown to leave a node unchanged, so that is taken
  // as the critical charge there, a lower bound. With the word line high the
  // figure assumes the qcrit row's hold, bitlines apart at VDD/2 through
  // 500 ohm. With the equaliser on instead it is about 11 fC at ss and zero
  // at tt, but the controller raises a word line only inside wen.
  real qcrit_hold_fc         = 28.0;
  real qcrit_wordline_fc     = 870.0;
  real driver_energy_pj      = 0.37;
  real match_energy_pj       = 0.25;
  real stack_energy_pj       = 0.02;
  real strobe_energy_pj      = 1.5;
  real latch_energy_pj       = 0.08;
  real static_power_uw       = 45.0;
  real write_energy_pj       = 2.0;
  real period_ns             = 20.0;
  real tap_share [CODES];
  real offset_mv [WORDS];

  // per-row levels at sense, negative where the equations give them
  real full_level_v [WORDS];
  real miss_level_v [WORDS];

  // two homologous copies of every bit
  logic [BITS-1:0] copy_a [WORDS];
  logic [BITS-1:0] copy_b [WORDS];

  real level_v [WORDS];
  real sense_ns, vref_v;
  real energy_pj = 0.0;
  int  searches = 0;
  int  writes = 0;
  int  violations = 0;

  // compare strikes waiting for the next sense, in fC
  real compare_charge_fc [WORDS];

  initial begin
    string path;
    for (int code = 0; code < CODES; code++) tap_share[code] = (code + 4.0) / 19.0;
    for (int word = 0; word < WORDS; word++) begin
      offset_mv[word]         = 0.0;
      full_level_v[word]      = -1.0;
      miss_level_v[word]      = -1.0;
      compare_charge_fc[word] = 0.0;
      copy_a[word]            = 'x;
      copy_b[word]            = 'x;
    end
    match = 'x;
    if ($value$plusargs("model_parameters=%s", path)) read_parameters(path);
  end

  task automatic set_parameter(input string name, input real value);
    int index;
    // Icarus compares strings in a case statement wrongly, so this is an if chain.
    if (name == "supply_v") supply_v = value;
    else if (name == "driver_delay_ns") driver_delay_ns = value;
    else if (name == "stack_onset_ns") stack_onset_ns = value;
    else if (name == "match_capacitance_ff") match_capacitance_ff = value;
    else if (name == "timing_capacitance_ff") timing_capacitance_ff = value;
    else if (name == "stack_current_ua") stack_current_ua = value;
    else if (name == "timing_stacks") timing_stacks = value;
    else if (name == "trip_share") trip_share = value;
    else if (name == "strobe_delay_ns") strobe_delay_ns = value;
    else if (name == "latch_base_ns") latch_base_ns = value;
    else if (name == "latch_slope_ns") latch_slope_ns = value;
    else if (name == "latch_reference_mv") latch_reference_mv = value;
    else if (name == "full_droop_mv") full_droop_mv = value;
    else if (name == "qcrit_hold_fc") qcrit_hold_fc = value;
    else if (name == "qcrit_wordline_fc") qcrit_wordline_fc = value;
    else if (name == "driver_energy_pj") driver_energy_pj = value;
    else if (name == "match_energy_pj") match_energy_pj = value;
    else if (name == "stack_energy_pj") stack_energy_pj = value;
    else if (name == "strobe_energy_pj") strobe_energy_pj = value;
    else if (name == "latch_energy_pj") latch_energy_pj = value;
    else if (name == "static_power_uw") static_power_uw = value;
    else if (name == "write_energy_pj") write_energy_pj = value;
    else if (name == "period_ns") period_ns = value;
    else if ($sscanf(name, "tap%d", index) == 1 && index >= 0 && index < CODES)
      tap_share[index] = value;
    else if ($sscanf(name, "offset%d", index) == 1 && index >= 0 && index < WORDS)
      offset_mv[index] = value;
    else if ($sscanf(name, "full%d", index) == 1 && index >= 0 && index < WORDS)
      full_level_v[index] = value;
    else if ($sscanf(name, "miss%d", index) == 1 && index >= 0 && index < WORDS)
      miss_level_v[index] = value;
    else
      $fatal(1, "pemtagcam_model: unknown parameter %s", name);
  endtask

  task automatic read_parameters(input string path);
    int    file, count;
    string line, name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pemtagcam_model: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line == "\n" || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2 || value != value) $fatal(1, "pemtagcam_model: garbled line in %s: %s", path, line);
      set_parameter(name, value);
    end
    $fclose(file);
  endtask

  // Sense instant after search rises: driver, stack onset while the search
  // line rises, timing row to the detector's trip, strobe.
  function automatic real sense_delay_ns();
    real timing_fall_ns;
    timing_fall_ns = timing_capacitance_ff * supply_v * (1.0 - trip_share) / (timing_stacks * stack_current_ua);
    return driver_delay_ns + stack_onset_ns + timing_fall_ns + strobe_delay_ns;
  endfunction

  // open stacks of a word, one for each copy that differs from the key in a bit
  function automatic int open_stacks(input int word, input logic [BITS-1:0] search_key);
    int stacks = 0;
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      if (copy_a[word][bit_index] !== search_key[bit_index]) stacks++;
      if (copy_b[word][bit_index] !== search_key[bit_index]) stacks++;
    end
    return stacks;
  endfunction

  // match-line level at sense: the full level less the stacks' charge over the evaluation
  function automatic real level_at_sense(input int word, input int stacks, input real evaluate_ns);
    real full, single;
    full   = full_level_v[word] >= 0.0 ? full_level_v[word] : supply_v - full_droop_mv / 1000.0;
    single = miss_level_v[word] >= 0.0 ? miss_level_v[word]
           : full - 2.0 * stack_current_ua * evaluate_ns / match_capacitance_ff;
    return full - stacks / 2.0 * (full - single) - compare_charge_fc[word] / match_capacitance_ff;
  endfunction

  // resolution time of the latch for the input difference it sees
  function automatic real latch_delay_ns(input real difference_v);
    real difference_mv;
    difference_mv = difference_v * 1000.0;
    if (difference_mv < 1.0) difference_mv = 1.0;
    return latch_base_ns + latch_slope_ns * $ln(latch_reference_mv / difference_mv);
  endfunction

  // Drivers and lines, each missing word's recharge with its further missing
  // bits, the timing row and strobe, the latches, and the ladder's current.
  function automatic real search_energy_pj(input int missing_words, input int further_bits);
    return BITS * driver_energy_pj + missing_words * match_energy_pj + further_bits * stack_energy_pj
         + strobe_energy_pj + WORDS * latch_energy_pj + static_power_uw * period_ns / 1.0e6;
  endfunction

  // store, at the falling word line, since the bitlines are driven until then
  for (genvar word = 0; word < WORDS; word++) begin : row
    logic raised = 1'b0;
    always @(posedge wl[word]) begin
      raised = wl[word] === 1'b1;
      if (raised && wen !== 1'b1) violations++;
    end
    always @(negedge wl[word]) begin
      if (raised && wen === 1'b1) begin
        copy_a[word] = wdata;
        copy_b[word] = wdata;
        writes++;
        energy_pj += write_energy_pj;
      end else if (raised) begin
        violations++;
      end
      raised = 1'b0;
    end
  end

  // the key may change only while search is low, or as it falls
  real key_changed_ns = -1.0e9;
  real search_rose_ns = -1.0e9;
  always @(key) key_changed_ns = $realtime;
  always @(negedge search)
    if (key_changed_ns > search_rose_ns && key_changed_ns < $realtime) violations++;

  // search
  logic [BITS-1:0] search_key;
  real             difference_v [WORDS];
  int              stacks [WORDS];
  event            sensed;

  always @(posedge search) begin
    if (wen !== 1'b0) violations++;
    search_rose_ns = $realtime;
    search_key = key;
    sense_ns   = sense_delay_ns();
    // the precharge has restored every line before search rises
    for (int word = 0; word < WORDS; word++) compare_charge_fc[word] = 0.0;
    #(sense_ns);
    evaluate();
    -> sensed;
  end

  task automatic evaluate();
    int missing = 0;
    int further = 0;
    vref_v = tap_share[trim] * supply_v;
    for (int word = 0; word < WORDS; word++) begin
      stacks[word]       = open_stacks(word, search_key);
      level_v[word]      = level_at_sense(word, stacks[word], sense_ns - driver_delay_ns - stack_onset_ns);
      difference_v[word] = level_v[word] - vref_v - offset_mv[word] / 1000.0;
      if (stacks[word] > 0) begin
        missing++;
        further += (stacks[word] + 1) / 2 - 1;
      end
    end
    energy_pj += search_energy_pj(missing, further);
    searches++;
  endtask

  // each latch resolves after sae and its SR stage holds the result
  for (genvar word = 0; word < WORDS; word++) begin : sense
    real  difference;
    logic result;
    always @(sensed) begin
      difference = difference_v[word];
      result     = difference > 0.0;
      #(latch_delay_ns(difference < 0.0 ? -difference : difference));
      match[word] = result;
    end
  end

  // A storage strike flips one copy only above the node's critical charge
  // for the state of its word line. The other copy keeps the word's value, so
  // the word then misses every key.
  task automatic strike_storage(input int word, input int bit_index, input bit second_copy, input real charge_fc);
    real qcrit_fc;
    qcrit_fc = wl[word] === 1'b1 ? qcrit_wordline_fc : qcrit_hold_fc;
    if (charge_fc <= qcrit_fc) return;
    if (second_copy) copy_b[word][bit_index] = ~copy_b[word][bit_index];
    else             copy_a[word][bit_index] = ~copy_a[word][bit_index];
  endtask

  // a compare strike before sense takes its charge off the match line
  task automatic strike_compare(input int word, input real charge_fc);
    compare_charge_fc[word] += charge_fc;
  endtask

endmodule
