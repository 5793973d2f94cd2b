// Parameter file of the column model, read at time zero
`timescale 1ns / 1ps

package hosramp_params;

  // Every line of the file is checked on every lookup, so a garbled line is fatal even when the
  // key asked for sits above it.
  function automatic real param(input string name);
    string path, line, key, extra;
    int handle, fields, number, cut;
    real value, found;
    bit seen;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=PATH given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: can't open parameter file %s", path);

    seen = 0;
    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      cut = -1;
      for (int i = 0; i < line.len(); i++)
        if (cut < 0 && line[i] == "#") cut = i;
      if (cut == 0) continue;
      if (cut > 0) line = line.substr(0, cut - 1);

      key = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", key, value, extra);
      if (fields <= 0 && key == "") continue;
      if (fields != 2) $fatal(1, "model: %s:%0d: unparsed line '%s'", path, number, line);
      if (key == name) begin
        if (seen) $fatal(1, "model: %s:%0d: %s given twice", path, number, name);
        seen = 1;
        found = value;
      end
    end
    $fclose(handle);

    if (!seen) $fatal(1, "model: %s has no %s", path, name);
    return found;
  endfunction

endpackage
