// Model harness

module harness;
  import modulator_parameters::*;

  logic p1 = 1'b0, p2 = 1'b0, reset = 1'b0;
  real x = 0.0;
  parameters_t p;
  logic decision;
  real y1, y2;

  modulator dut (.p1, .p2, .reset, .x, .p, .decision, .y1, .y2);

  // Each name a required parameter, and whether the file has given it
  bit given[string];

  // Whether text is a decimal number: sign, digits with at most one point, and an optional exponent
  function automatic bit is_number(input string text);
    int index = 0;
    int digits = 0;
    if (text.len() == 0) return 1'b0;
    if (text[0] == "+" || text[0] == "-") index++;
    while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      digits = 0;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
        index++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return index == text.len();
  endfunction

  // A finite number, or 0 if text is not one
  function automatic bit read_number(input string text, output real value);
    value = 0.0;
    if (!is_number(text)) return 1'b0;
    value = text.atoreal();
    return value == value && value - value == 0.0;
  endfunction

  // The fields of a line, split at spaces, tabs and line ends. The harness does not count fields with
  // $sscanf, because Verilator's $sscanf returns -1 when a line holds fewer fields than its format.
  function automatic void split(input string line, output string fields[$]);
    int start = -1;
    fields = {};
    for (int index = 0; index <= line.len(); index++) begin
      if (index == line.len() || line[index] == " " || line[index] == "\t" || line[index] == "\n"
          || line[index] == "\r") begin
        if (start >= 0) fields.push_back(line.substr(start, index - 1));
        start = -1;
      end else if (start < 0) begin
        start = index;
      end
    end
  endfunction

  // A line without its line end
  function automatic string strip(input string line);
    int last = line.len();
    while (last > 0 && (line[last - 1] == "\n" || line[last - 1] == "\r")) last--;
    return last == 0 ? "" : line.substr(0, last - 1);
  endfunction

  function automatic string table_name(input int stage, input string kind, input int point);
    return $sformatf("gain%0d_%s_%0d", stage, kind, point);
  endfunction

  function automatic void name_parameters();
    string names[$] = '{"a1", "b2", "c2", "dac_level", "settle1", "settle2", "offset1",
                        "comparator_offset", "comparator_hysteresis", "noise_uv", "seed"};
    foreach (names[index]) given[names[index]] = 1'b0;
    for (int stage = 1; stage <= 2; stage++)
      for (int point = 1; point <= GAIN_POINTS; point++) begin
        given[table_name(stage, "level", point)] = 1'b0;
        given[table_name(stage, "db", point)] = 1'b0;
      end
  endfunction

  function automatic void set_parameter(input string name, input real value);
    case (name)
      "a1": p.a1 = value;
      "b2": p.b2 = value;
      "c2": p.c2 = value;
      "dac_level": p.dac_level = value;
      "settle1": p.settle1 = value;
      "settle2": p.settle2 = value;
      "offset1": p.offset1 = value;
      "comparator_offset": p.comparator_offset = value;
      "comparator_hysteresis": p.comparator_hysteresis = value;
      "noise_uv": p.noise_uv = value;
      "seed": p.seed = value;
      default:
        for (int point = 1; point <= GAIN_POINTS; point++) begin
          if (name == table_name(1, "level", point)) p.gain1.level[point - 1] = value;
          if (name == table_name(1, "db", point)) p.gain1.db[point - 1] = value;
          if (name == table_name(2, "level", point)) p.gain2.level[point - 1] = value;
          if (name == table_name(2, "db", point)) p.gain2.db[point - 1] = value;
        end
    endcase
  endfunction

  task automatic check_table(input string path, input int stage, input gain_table_t values);
    for (int point = 1; point < GAIN_POINTS; point++)
      if (!(values.level[point] > values.level[point - 1]))
        $fatal(1, "parameter file %s: %s (%g) is not above %s (%g), but the levels of a gain table must rise",
               path, table_name(stage, "level", point + 1), values.level[point],
               table_name(stage, "level", point), values.level[point - 1]);
  endtask

  // Read one `name value` a line, with # comment lines, every parameter exactly once
  task automatic read_parameters(input string path);
    int file, line_number = 0;
    string line, name, missing, fields[$];
    real value;

    name_parameters();
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read the parameter file %s", path);
    while ($fgets(line, file) != 0) begin
      line_number++;
      split(line, fields);
      if (fields.size() == 0 || fields[0][0] == "#") continue;
      name = fields[0];
      if (!given.exists(name))
        $fatal(1, "parameter file %s line %0d: unknown parameter '%s'", path, line_number, name);
      if (given[name])
        $fatal(1, "parameter file %s line %0d: parameter '%s' is given twice", path, line_number, name);
      if (fields.size() != 2)
        $fatal(1, "parameter file %s line %0d: expected 'name value', got '%s'", path, line_number,
               strip(line));
      if (!read_number(fields[1], value))
        $fatal(1, "parameter file %s line %0d: the value '%s' of %s is not a finite number", path,
               line_number, fields[1], name);
      set_parameter(name, value);
      given[name] = 1'b1;
    end
    $fclose(file);

    foreach (given[key])
      if (!given[key]) missing = {missing, missing.len() > 0 ? ", '" : "'", key, "'"};
    if (missing.len() > 0) $fatal(1, "parameter file %s: missing parameter %s", path, missing);
    check_table(path, 1, p.gain1);
    check_table(path, 2, p.gain2);
    if (p.noise_uv < 0.0) $fatal(1, "parameter file %s: noise_uv %g is negative", path, p.noise_uv);
    if (p.seed < 0.0 || p.seed > 2.0 ** 53 || p.seed != $floor(p.seed))
      $fatal(1, "parameter file %s: seed %g is not an integer from 0 to 2**53", path, p.seed);
  endtask

  initial begin
    string parameter_path, input_path, output_path, line, fields[$];
    int input_file, output_file, samples;
    real value;
    logic used;

    if (!$value$plusargs("parameters=%s", parameter_path))
      $fatal(1, "missing plusarg +parameters=PATH");
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "missing plusarg +input=PATH");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "missing plusarg +output=PATH");
    read_parameters(parameter_path);

    samples = 0;
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "cannot read the input file %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot write the output file %s", output_path);

    reset = 1'b1;
    #1 reset = 1'b0;
    #1;

    // Write `bit y1 y2` a sample, bit being the decision d[n] fed back in that sample
    while ($fgets(line, input_file) != 0) begin
      samples++;
      split(line, fields);
      if (fields.size() != 1 || !read_number(fields[0], value))
        $fatal(1, "input file %s line %0d: expected one finite number, got '%s'", input_path, samples,
               strip(line));

      // One sample: integrator1 on p2, then integrator2 and the comparator on p1
      x = value;
      used = decision;
      #1 p2 = 1'b1;
      #1 p2 = 1'b0;
      #1 p1 = 1'b1;
      #1 p1 = 1'b0;
      #1;
      $fwrite(output_file, "%0d %.17g %.17g\n", used, y1, y2);
    end
    $fclose(input_file);
    $fclose(output_file);
    if (samples == 0) $fatal(1, "input file %s holds no samples", input_path);
    $finish;
  end
endmodule
