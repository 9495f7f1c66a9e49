// Model fit values
`timescale 1ps/1fs

package maistep_fit_pkg;

  localparam int CAPACITY = 256;

  string fit_path;
  string fit_names[CAPACITY];
  real fit_values[CAPACITY];
  int fit_count = -1;

  // Read exactly one finite number, or give NaN
  function automatic real number(input string text);
    real value;
    string rest;
    if ($sscanf(text, "%f%s", value, rest) != 1)
      return 0.0 / 0.0;
    if (value != value || value > 1.0e300 || value < -1.0e300)
      return 0.0 / 0.0;
    return value;
  endfunction

  function automatic bit is_number(input real value);
    return value == value;
  endfunction

  // Load the file named by +fit, once for every model
  function automatic void load();
    int file;
    int line_number;
    int fields;
    string line, name, text, extra;
    real value;

    if (!$value$plusargs("fit=%s", fit_path))
      $fatal(1, "no fit file given (+fit=PATH)");
    file = $fopen(fit_path, "r");
    if (file == 0)
      $fatal(1, "cannot open fit file %s", fit_path);

    fit_count = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "%s line %0d: expected a name and a value: %s", fit_path, line_number, line);
      value = number(text);
      if (!is_number(value))
        $fatal(1, "%s line %0d: %s is not a number", fit_path, line_number, text);
      for (int k = 0; k < fit_count; k++)
        if (fit_names[k] == name)
          $fatal(1, "%s line %0d: %s is given twice", fit_path, line_number, name);
      if (fit_count == CAPACITY)
        $fatal(1, "%s has more than %0d values", fit_path, CAPACITY);
      fit_names[fit_count] = name;
      fit_values[fit_count] = value;
      fit_count++;
    end
    $fclose(file);
  endfunction

  function automatic real fit(input string key);
    if (fit_count < 0)
      load();
    for (int k = 0; k < fit_count; k++)
      if (fit_names[k] == key)
        return fit_values[k];
    $fatal(1, "fit file %s has no %s", fit_path, key);
    return 0.0;
  endfunction

  // Convert a delay in seconds to picoseconds
  function automatic real fit_delay(input string key);
    real value;
    value = fit(key);
    if (value < 0.0)
      $fatal(1, "fit value %s = %g must not be negative", key, value);
    return value * 1.0e12;
  endfunction

  function automatic real fit_positive(input string key);
    real value;
    value = fit(key);
    if (!(value > 0.0))
      $fatal(1, "fit value %s = %g must be positive", key, value);
    return value;
  endfunction

  // Read +NAME=VALUE as a number, or give NaN when it is absent
  function automatic real plusarg(input string name);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      return 0.0 / 0.0;
    value = number(text);
    if (!is_number(value))
      $fatal(1, "+%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic real plusarg_in(input string name, input real low, input real high);
    real value;
    value = plusarg(name);
    if (!is_number(value))
      $fatal(1, "missing +%s", name);
    if (value < low || value > high)
      $fatal(1, "+%s=%g is outside %g to %g", name, value, low, high);
    return value;
  endfunction

  function automatic int plusarg_code(input string name, input int low, input int high);
    real value;
    value = plusarg_in(name, low, high);
    if (value != $floor(value))
      $fatal(1, "+%s=%g is not a whole number", name, value);
    return int'(value);
  endfunction

  function automatic string plusarg_path(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0)
      $fatal(1, "missing +%s=PATH", name);
    return text;
  endfunction

endpackage
