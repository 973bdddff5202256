// ----------------------------------------------------------------------------
// wimtoc_table.sv: figures of the real-number core from a text table
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

package wimtoc_table;

  // ---------------------------------------------------------------- file

  // The whole file is parsed on the first lookup, so that a garbled line anywhere fails
  // the run and not only the lookups that pass it. The table is read at time zero only.
  string path;
  bit    loaded = 1'b0;
  string names   [$];
  int    indices [$];
  real   values  [$];
  real   temperatures [$];

  function automatic void load();
    string line, name, number, value, extra;
    int    file, fields, row;
    real   parsed;

    if (loaded)
      return;
    if (!$value$plusargs("table=%s", path))
      $fatal(1, "wimtoc_table: no +table=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "wimtoc_table: cannot open %s", path);

    row = 0;
    while ($fgets(line, file)) begin
      row    = row + 1;
      fields = $sscanf(line, "%s %s %s %s", name, number, value, extra);
      if (fields < 1 || name.substr(0, 0) == "#")
        continue;
      if (fields < 3 || (fields == 4 && extra.substr(0, 0) != "#") || !whole(number)
          || $sscanf(value, "%f%s", parsed, extra) != 1)
        $fatal(1, "wimtoc_table: %s line %0d is not 'key index value': %s", path, row, line);
      if (find(name, number.atoi()) >= 0)
        $fatal(1, "wimtoc_table: %s holds %s %s twice", path, name, number);
      names.push_back(name);
      indices.push_back(number.atoi());
      values.push_back(parsed);
    end
    $fclose(file);
    loaded = 1'b1;

    read_temperatures();
  endfunction

  function automatic int find(string key, int index);
    foreach (names[position])
      if (indices[position] == index && names[position] == key)
        return position;
    return -1;
  endfunction

  function automatic bit whole(string text);
    if (text.len() == 0)
      return 0;
    for (int position = 0; position < text.len(); position++)
      if (text[position] < "0" || text[position] > "9")
        return 0;
    return 1;
  endfunction

  // ---------------------------------------------------------------- lookups

  function automatic bit has_value(string key, int index = 0);
    load();
    return find(key, index) >= 0;
  endfunction

  function automatic real table_value(string key, int index = 0);
    int position;
    load();
    position = find(key, index);
    if (position < 0)
      $fatal(1, "wimtoc_table: %s has no %s %0d", path, key, index);
    return values[position];
  endfunction

  // ---------------------------------------------------------------- temperature

  // Keys that move with temperature carry it as an integer, as in v_c@25
  function automatic void read_temperatures();
    int  count = 0;
    real here;
    while (find("temperature", count) >= 0)
      count++;
    foreach (names[position])
      if (names[position] == "temperature" && indices[position] >= count)
        $fatal(1, "wimtoc_table: %s has temperature %0d but no temperature %0d", path,
               indices[position], count);
    for (int index = 0; index < count; index++) begin
      here = values[find("temperature", index)];
      if (here != $floor(here))
        $fatal(1, "wimtoc_table: %s temperature %0d is %g C, not a whole number", path, index, here);
      if (index > 0 && here <= temperatures[index - 1])
        $fatal(1, "wimtoc_table: %s temperatures do not ascend at temperature %0d", path, index);
      temperatures.push_back(here);
    end
  endfunction

  function automatic int temperature_count();
    load();
    return temperatures.size();
  endfunction

  function automatic string at_temperature(string key, int index);
    return $sformatf("%s@%0d", key, $rtoi(temperatures[index]));
  endfunction

  // Linear from the value at table temperature below to the next one's, or held past
  // the last
  function automatic real between(real low, real high, int below, real temp_c);
    if (below == temperature_count() - 1)
      return low;
    return low + (high - low) * (temp_c - temperatures[below]) / (temperatures[below + 1] - temperatures[below]);
  endfunction

  // Linear in temperature between the two table temperatures around temp_c. Every
  // temperature of the table is read, so that a key missing at any of them fails.
  function automatic real value_at(string key, int index, real temp_c);
    int  count, below;
    real each [$];

    count = temperature_count();
    if (count == 0)
      $fatal(1, "wimtoc_table: %s has no temperature 0", path);
    if (temp_c < temperatures[0] || temp_c > temperatures[count - 1]) begin
      if (count == 1)
        $fatal(1, "wimtoc_table: %g C asked of %s, which holds %g C only", temp_c, path, temperatures[0]);
      else
        $fatal(1, "wimtoc_table: %g C is outside %s, which runs from %g to %g C", temp_c, path,
               temperatures[0], temperatures[count - 1]);
    end

    below = 0;
    for (int i = 0; i < count; i++) begin
      each.push_back(table_value(at_temperature(key, i), index));
      if (temperatures[i] <= temp_c)
        below = i;
    end
    return between(each[below], each[below == count - 1 ? below : below + 1], below, temp_c);
  endfunction

  // A key held for some bands only at each temperature (restart_s@25 on each N's band):
  // at each table temperature the row of the band nearest code, the lower band on a tie,
  // then linear in temperature as value_at
  function automatic real nearest_at(string key, int code, real temp_c);
    int  count, below, best;
    real each [$];

    count = temperature_count();
    if (count == 0 || temp_c < temperatures[0] || temp_c > temperatures[count - 1])
      $fatal(1, "wimtoc_table: %g C is outside %s's temperatures for %s", temp_c, path, key);
    below = 0;
    for (int i = 0; i < count; i++) begin
      best = -1;
      foreach (names[position])
        if (names[position] == at_temperature(key, i)
            && (best < 0 || (indices[position] - code) ** 2 < (indices[best] - code) ** 2
                || ((indices[position] - code) ** 2 == (indices[best] - code) ** 2 && indices[position] < indices[best])))
          best = position;
      if (best < 0)
        $fatal(1, "wimtoc_table: %s has no %s", path, at_temperature(key, i));
      each.push_back(values[best]);
      if (temperatures[i] <= temp_c)
        below = i;
    end
    return between(each[below], each[below == count - 1 ? below : below + 1], below, temp_c);
  endfunction

  // ---------------------------------------------------------------- band curve points

  // Points 0 to 4 of a band's tuning curve lie at 0.20 V, the three preset levels and
  // 0.50 V. Each point of a band stands at every temperature or at none, and a band with
  // any point has f_c. A band with none is outside the table: the model bench's table
  // gives f_c of every band, the loop bench's only the band that it calibrated.
  localparam int CURVE_POINTS = 5;
  localparam int CENTRE_POINT = 2;

  function automatic string point_key(int point);
    case (point)
      0:       return "f_020";
      1:       return "f_low";
      2:       return "f_c";
      3:       return "f_high";
      default: return "f_050";
    endcase
  endfunction

  function automatic bit point_stored(int point, int code);
    int found = 0;
    for (int i = 0; i < temperature_count(); i++)
      if (has_value(at_temperature(point_key(point), i), code))
        found++;
    if (found != 0 && found != temperature_count())
      $fatal(1, "wimtoc_table: %s holds %s %0d at %0d of its %0d temperatures", path, point_key(point), code,
             found, temperature_count());
    return found != 0;
  endfunction

  function automatic bit point_known(int point, int code);
    bit any = 1'b0;
    if (point_stored(point, code))
      return 1'b1;
    if (point != CENTRE_POINT)
      return 1'b0;
    for (int other = 0; other < CURVE_POINTS; other++)
      if (other != CENTRE_POINT && point_stored(other, code))
        any = 1'b1;
    if (any)
      $fatal(1, "wimtoc_table: %s holds points of band %0d but not its f_c", path, code);
    return 1'b0;
  endfunction

  function automatic bit band_known(int code);
    return point_known(CENTRE_POINT, code);
  endfunction

  function automatic real point_level(int point, real temp_c);
    case (point)
      0:       return 0.20;
      1:       return value_at("v_low", 0, temp_c);
      2:       return value_at("v_c", 0, temp_c);
      3:       return value_at("v_high", 0, temp_c);
      default: return 0.50;
    endcase
  endfunction

  function automatic real point_frequency(int point, int code, real temp_c);
    return value_at(point_key(point), code, temp_c);
  endfunction

endpackage
