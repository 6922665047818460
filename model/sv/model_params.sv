// Reader of the plant's parameter file, one `name value` line each in SI units.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

package model_params;

  // The file is scanned again for every name: a few dozen look-ups at time zero cost nothing, and no
  // table has to be shared between the block models.
  function automatic string file_name();
    string name;
    if (!$value$plusargs("params=%s", name)) $fatal(1, "plant: no +params=FILE given");
    return name;
  endfunction

  function automatic real value_of(string key);
    string path, name;
    real value, found;
    int handle, fields, line, hits;
    path = file_name();
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "plant: cannot open %s", path);
    hits = 0;
    found = 0.0;
    line = 0;
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%s %f\n", name, value);
      line++;
      if (fields == 2) begin
        if (name == key) begin
          hits++;
          found = value;
        end
      end else if (fields != -1 && fields != 0) begin
        $fatal(1, "plant: %s line %0d is not a `name value` pair", path, line);
      end else if (fields == 0 && !$feof(handle)) begin
        $fatal(1, "plant: %s line %0d is not a `name value` pair", path, line);
      end
    end
    $fclose(handle);
    if (hits == 0) $fatal(1, "plant: %s has no %s", path, key);
    if (hits > 1) $fatal(1, "plant: %s gives %s %0d times", path, key, hits);
    return found;
  endfunction

  // A value that must be above zero, such as a capacitance or a magnitude.
  function automatic real positive(string key);
    real value;
    value = value_of(key);
    if (!(value > 0.0)) $fatal(1, "plant: %s = %g is not positive", key, value);
    return value;
  endfunction

endpackage
