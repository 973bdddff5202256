// ----------------------------------------------------------------------------
// wimtoc_table.sv: figures of the real-number core from a text table
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

package wimtoc_table;

  // Every call reads the whole file, so that a garbled line anywhere fails the run
  // and not only the lookups that pass it. The table is read at time zero only.
  function automatic real table_value(string key, int index = 0);
    string path, line, name, number, value, extra;
    int    file, fields, row, found;
    real   result, parsed;

    if (!$value$plusargs("table=%s", path))
      $fatal(1, "wimtoc_table: no +table=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "wimtoc_table: cannot open %s", path);

    found = 0;
    row   = 0;
    while ($fgets(line, file)) begin
      row    = row + 1;
      fields = $sscanf(line, "%s %s %s %s", name, number, value, extra);
      if (fields < 1 || name.substr(0, 0) == "#")
        continue;
      if (fields < 3 || (fields == 4 && extra.substr(0, 0) != "#") || !whole(number)
          || $sscanf(value, "%f%s", parsed, extra) != 1)
        $fatal(1, "wimtoc_table: %s line %0d is not 'key index value': %s", path, row, line);
      if (name == key && number.atoi() == index) begin
        if (found)
          $fatal(1, "wimtoc_table: %s holds %s %0d twice", path, key, index);
        found  = 1;
        result = parsed;
      end
    end
    $fclose(file);

    if (!found)
      $fatal(1, "wimtoc_table: %s has no %s %0d", path, key, index);
    return result;
  endfunction

  function automatic bit whole(string text);
    if (text.len() == 0)
      return 0;
    for (int position = 0; position < text.len(); position++)
      if (text[position] < "0" || text[position] > "9")
        return 0;
    return 1;
  endfunction

endpackage
