`timescale 1ps/1fs

package model_parameters;

  string names[$];
  int first[$];
  int count[$];
  real values[$];
  string corner;
  string tokens[$];
  bit loaded;
  real ripple_amplitude = 0.0;
  real ripple_frequency = 100.0e6;

  string scalar_keys[$] = '{"step_dt", "latch_up_v", "latch_down_v", "dac_lsb_v", "dac_unit_v", "latch_hold",
                            "latch_hold_time_s", "latch_hold_window_s", "latch_output_delay_s",
                            "latch_time_constant_s", "latch_overdrive_scale_v",
                            "limiter_delay_s", "limiter_swing_v", "limiter_edge_s", "clkb_spacing_s",
                            "sampler_aperture_s", "clock_delay_per_v", "latch_offset_per_v",
                            "data_ripple_delay_per_v"};
  string list_keys[$] = '{"step_response", "clock_codes", "clock_delay_s"};

  function automatic real supply_ripple(real time_ps);
    return ripple_amplitude * $sin(6.283185307179586 * ripple_frequency * time_ps * 1.0e-12);
  endfunction

  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_number(string token);
    real value;
    string rest;
    int digits = 0;
    bit allowed = 1;
    for (int i = 0; i < token.len(); i++) begin
      byte character;
      character = token[i];
      if (character >= "0" && character <= "9") digits++;
      else if (!(character == "+" || character == "-" || character == "." || character == "e" || character == "E"))
        allowed = 0;
    end
    return allowed && digits > 0 && $sscanf(token, "%f%s", value, rest) == 1;
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value < 1.0e30 && value > -1.0e30;
  endfunction

  function automatic int find(string key);
    int position = -1;
    for (int i = names.size() - 1; i >= 0; i--)
      if (names[i] == key) position = i;
    return position;
  endfunction

  function automatic int index(string key);
    int position = find(key);
    if (position < 0) $fatal(1, "model parameter %s is missing", key);
    return position;
  endfunction

  function automatic int size(string key);
    return count[index(key)];
  endfunction

  function automatic real element(string key, int i);
    int position = index(key);
    assert (i >= 0 && i < count[position]) else $fatal(1, "model parameter %s has no element %0d", key, i);
    return values[first[position] + i];
  endfunction

  function automatic real scalar(string key);
    int position = index(key);
    if (count[position] != 1) $fatal(1, "model parameter %s must hold one value, not %0d", key, count[position]);
    return values[first[position]];
  endfunction

  // piecewise linear in x, held at both ends
  function automatic real interpolate(string x_key, string y_key, real x);
    int points = size(x_key);
    int segment = 0;
    real share;
    if (x <= element(x_key, 0)) return element(y_key, 0);
    if (x >= element(x_key, points - 1)) return element(y_key, points - 1);
    while (x > element(x_key, segment + 1)) segment++;
    share = (x - element(x_key, segment)) / (element(x_key, segment + 1) - element(x_key, segment));
    return element(y_key, segment) + (element(y_key, segment + 1) - element(y_key, segment)) * share;
  endfunction

  function automatic void add_line(string line, int number, string path);
    string token = "";
    string key;
    real value;
    int length;

    tokens.delete();
    length = line.len();
    for (int i = 0; i < line.len(); i++) if (line[i] == "#" && i < length) length = i;
    for (int i = 0; i <= length; i++) begin
      byte character;
      character = (i < length) ? line[i] : " ";
      if (is_space(character)) begin
        if (token.len() > 0) tokens.push_back(token);
        token = "";
      end else token = {token, line.substr(i, i)};
    end
    if (token.len() > 0) tokens.push_back(token);

    if (tokens.size() > 0) begin
      key = tokens[0];
      if (find(key) >= 0 || (key == "corner" && corner.len() > 0))
        $fatal(1, "%s:%0d: model parameter %s given twice", path, number, key);
      if (tokens.size() < 2) $fatal(1, "%s:%0d: model parameter %s has no value", path, number, key);
      if (key == "corner") corner = tokens[1];
      else begin
        names.push_back(key);
        first.push_back(values.size());
        count.push_back(tokens.size() - 1);
        for (int i = 1; i < tokens.size(); i++) begin
          if (!is_number(tokens[i]))
            $fatal(1, "%s:%0d: model parameter %s has a non-numeric value '%s'", path, number, key, tokens[i]);
          void'($sscanf(tokens[i], "%f", value));
          if (!is_finite(value)) $fatal(1, "%s:%0d: model parameter %s is not finite", path, number, key);
          values.push_back(value);
        end
      end
    end
  endfunction

  function automatic void check_table(string x_key, string y_key);
    assert (size(x_key) >= 2 && size(x_key) == size(y_key))
      else $fatal(1, "model parameters %s and %s need two or more points each, equal in number", x_key, y_key);
    for (int i = 1; i < size(x_key); i++)
      assert (element(x_key, i) > element(x_key, i - 1))
        else $fatal(1, "model parameter %s must increase", x_key);
  endfunction

  function automatic void load(string path);
    int file;
    int number = 0;
    string line;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameter file %s cannot be opened", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      add_line(line, number, path);
    end
    $fclose(file);

    if (corner.len() == 0) $fatal(1, "model parameter corner is missing in %s", path);
    foreach (scalar_keys[i]) void'(scalar(scalar_keys[i]));
    foreach (list_keys[i]) void'(size(list_keys[i]));

    // ranges
    assert (scalar("step_dt") > 0.0 && scalar("step_dt") <= 50.0e-12)
      else $fatal(1, "step_dt %g s is out of range", scalar("step_dt"));
    assert (size("step_response") * scalar("step_dt") >= 1.0e-9)
      else $fatal(1, "step_response covers less than 1 ns");
    assert (scalar("latch_up_v") > scalar("latch_down_v"))
      else $fatal(1, "latch_up_v must lie above latch_down_v");
    assert (scalar("latch_up_v") - scalar("latch_down_v") < 0.5)
      else $fatal(1, "latch hysteresis of %g V is out of range", scalar("latch_up_v") - scalar("latch_down_v"));
    assert (scalar("dac_lsb_v") > 0.0 && scalar("dac_lsb_v") < 0.02)
      else $fatal(1, "dac_lsb_v %g V is out of range", scalar("dac_lsb_v"));
    assert (scalar("dac_unit_v") > 0.0 && scalar("dac_unit_v") < 0.2)
      else $fatal(1, "dac_unit_v %g V is out of range", scalar("dac_unit_v"));
    assert (scalar("latch_hold") == 0.0 || scalar("latch_hold") == 1.0)
      else $fatal(1, "latch_hold must be 0 or 1");
    assert (scalar("latch_hold_window_s") > 0.0 && scalar("latch_hold_window_s") < 1.0e-6)
      else $fatal(1, "latch_hold_window_s is out of range");
    assert (scalar("latch_hold_time_s") >= 0.0 && scalar("latch_hold_time_s") <= scalar("latch_hold_window_s"))
      else $fatal(1, "latch_hold_time_s must lie within 0 and latch_hold_window_s");
    assert (scalar("latch_output_delay_s") >= 0.0 && scalar("latch_output_delay_s") < 1.0e-9)
      else $fatal(1, "latch_output_delay_s is out of range");
    assert (scalar("latch_time_constant_s") > 0.0 && scalar("latch_time_constant_s") < 20.0e-9)
      else $fatal(1, "latch_time_constant_s is out of range");
    assert (scalar("latch_overdrive_scale_v") > 0.0 && scalar("latch_overdrive_scale_v") <= 1.0)
      else $fatal(1, "latch_overdrive_scale_v is out of range");
    assert (scalar("limiter_delay_s") >= 0.0 && scalar("limiter_delay_s") < 1.0e-9)
      else $fatal(1, "limiter_delay_s is out of range");
    assert (scalar("limiter_swing_v") > 0.0 && scalar("limiter_swing_v") < 2.0)
      else $fatal(1, "limiter_swing_v is out of range");
    // an edge longer than a unit interval is kept: the eye monitor adds overlapping ramps
    assert (scalar("limiter_edge_s") > 0.0 && scalar("limiter_edge_s") < 2.0e-9)
      else $fatal(1, "limiter_edge_s is out of range");
    assert (scalar("clkb_spacing_s") > 250.0e-12 && scalar("clkb_spacing_s") < 750.0e-12)
      else $fatal(1, "clkb_spacing_s is out of range");
    assert (scalar("sampler_aperture_s") >= 0.0 && scalar("sampler_aperture_s") < 250.0e-12)
      else $fatal(1, "sampler_aperture_s is out of range");
    check_table("clock_codes", "clock_delay_s");
    for (int i = 0; i < size("clock_delay_s"); i++)
      assert (element("clock_delay_s", i) > 0.0 && element("clock_delay_s", i) < 10.0e-9)
        else $fatal(1, "clock_delay_s must lie within 0 to 10 ns");
    assert (element("clock_codes", 0) >= 0.0 && element("clock_codes", size("clock_codes") - 1) <= 63.0)
      else $fatal(1, "clock_codes must lie within 0 to 63");
    loaded = 1;
  endfunction

endpackage
