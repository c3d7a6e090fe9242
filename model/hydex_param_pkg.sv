// Run-time parameter file of the analog models, read once from +params=FILE.
`timescale 1ns/1fs
package hydex_param_pkg;

  string names[$];
  real   values[$];
  bit    loaded = 0;
  int    errors = 0;

  // LOADING
  // Lines are "name value". Blank lines and lines starting with # are skipped, anything else
  // that does not parse is an error, so a garbled file can never run with silent defaults.
  function automatic void load();
    string file, line, name;
    real   value;
    int    fd, count, line_number;

    loaded = 1;
    if (!$value$plusargs("params=%s", file)) begin
      $display("MODEL ERROR: no +params=FILE given");
      errors++;
      return;
    end
    fd = $fopen(file, "r");
    if (fd == 0) begin
      $display("MODEL ERROR: can't open parameter file %s", file);
      errors++;
      return;
    end

    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      line_number++;
      if (count <= 0) continue;
      if (blank(line)) continue;
      if ($sscanf(line, "%s %f", name, value) != 2) begin
        $display("MODEL ERROR: %s line %0d does not read as 'name value'", file, line_number);
        errors++;
        continue;
      end
      foreach (names[i])
        if (names[i] == name) begin
          $display("MODEL ERROR: %s line %0d repeats %s", file, line_number, name);
          errors++;
        end
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(fd);
    if (names.size() == 0) begin
      $display("MODEL ERROR: parameter file %s holds no parameter", file);
      errors++;
    end
  endfunction

  function automatic bit blank(string line);
    string first;
    if ($sscanf(line, "%s", first) < 1) return 1;
    return first.substr(0, 0) == "#";
  endfunction

  // LOOK-UP
  function automatic bit has(string name);
    if (!loaded) load();
    foreach (names[i]) if (names[i] == name) return 1;
    return 0;
  endfunction

  // A missing parameter is counted and reported, and the caller's run is void.
  function automatic real get(string name);
    if (!loaded) load();
    foreach (names[i]) if (names[i] == name) return values[i];
    $display("MODEL ERROR: parameter %s missing", name);
    errors++;
    return 0.0;
  endfunction

  function automatic real get1(string name, int i);
    return get($sformatf("%s_%0d", name, i));
  endfunction

  function automatic real get2(string name, int i, int j);
    return get($sformatf("%s_%0d_%0d", name, i, j));
  endfunction

endpackage
