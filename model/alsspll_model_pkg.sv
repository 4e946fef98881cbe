// alsspll model parameters and loop filter math

`timescale 1ps / 1fs

package alsspll_model_pkg;

  // Fitted parameters
  real vdd, vmid, window_low, window_high;
  localparam int VCO_POINTS_MAX = 32;
  real vco_v[$];
  real vco_f[$];
  int  vco_points;
  real vco_table_v[VCO_POINTS_MAX];
  real vco_table_offset[16][VCO_POINTS_MAX];
  real vco_table_slope[16][VCO_POINTS_MAX];
  real kpd_v_per_s, held_limit_v;
  real pump_gm, pump_offset_a, pulse_width_s, pulse_delay_s;
  real filter_r, filter_c1, filter_c2, preset_tau_s;
  real helper_current_a, pfd_reset_s, monitor_delay_s;
  real divider_delay_s, divider_max_hz, divider_pass_share, ref_delay_s, in_window_s;
  int  ref_missing_counts;
  real vco_start_s, held_common_v;
  bit  loaded = 0;

  // Filter modes
  localparam int FILTER_NORMAL = 0;
  localparam int FILTER_PRESET = 1;
  localparam int FILTER_PINNED_HIGH = 2;
  localparam int FILTER_PINNED_LOW = 3;

  // Queues of strings stay at package level: Icarus crashes on them inside automatic functions
  string tokens[$];
  string required[$];
  string file_names[$];
  int    file_first[$];
  int    file_count[$];
  real   file_flat[$];

  function automatic bit is_number(input string token);
    byte c;
    bit digit = 0;
    for (int i = 0; i < token.len(); i++) begin
      c = token[i];
      if (c >= "0" && c <= "9") digit = 1;
      else if (!(c == "+" || c == "-" || c == "." || c == "e" || c == "E")) return 0;
    end
    return digit;
  endfunction

  function automatic int find_name(input string name);
    for (int i = 0; i < file_names.size(); i++)
      if (file_names[i] == name) return i;
    return -1;
  endfunction

  function automatic real scalar(input string name);
    int index = find_name(name);
    if (index < 0) $fatal(1, "parameter file: '%s' is missing", name);
    if (file_count[index] != 1)
      $fatal(1, "parameter file: '%s' needs one value, has %0d", name, file_count[index]);
    return file_flat[file_first[index]];
  endfunction

  function automatic int vector_size(input string name);
    int index = find_name(name);
    if (index < 0) $fatal(1, "parameter file: '%s' is missing", name);
    return file_count[index];
  endfunction

  function automatic real vector_value(input string name, input int position);
    int index = find_name(name);
    return file_flat[file_first[index] + position];
  endfunction

  // Read +params=FILE once; every name is required and nothing has a default
  function void load();
    string path, line, name, band_name;
    real number;
    int fd, line_number, known, start;
    byte c;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: give +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "parameter file %s cannot be opened", path);

    required = '{"vdd", "vmid", "window_low", "window_high", "vco_v", "kpd_v_per_s", "held_limit_v",
                 "pump_gm", "pump_offset_a", "pulse_width_s", "pulse_delay_s", "filter_r", "filter_c1",
                 "filter_c2", "preset_tau_s", "helper_current_a", "pfd_reset_s", "monitor_delay_s",
                 "divider_delay_s", "divider_max_hz", "divider_pass_share", "ref_delay_s", "in_window_s",
                 "ref_missing_counts", "vco_start_s", "held_common_v"};
    for (int band = 0; band < 16; band++) required.push_back($sformatf("vco_f_%0d", band));

    // Split each line into tokens, dropping comments
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      tokens.delete();
      start = -1;
      for (int i = 0; i <= line.len(); i++) begin
        c = (i < line.len()) ? line[i] : " ";
        if (c == "#") c = " ";
        if (c == " " || c == "\t" || c == "\n" || c == 8'd13) begin
          if (start >= 0) tokens.push_back(line.substr(start, i - 1));
          start = -1;
          if (i < line.len() && line[i] == "#") break;
        end else if (start < 0) start = i;
      end
      if (tokens.size() == 0) continue;

      name = tokens[0];
      if (tokens.size() < 2) $fatal(1, "%s:%0d: '%s' has no value", path, line_number, name);
      known = 0;
      foreach (required[i]) if (required[i] == name) known = 1;
      if (!known) $fatal(1, "%s:%0d: unknown parameter '%s'", path, line_number, name);
      if (find_name(name) >= 0) $fatal(1, "%s:%0d: '%s' given twice", path, line_number, name);
      file_names.push_back(name);
      file_first.push_back(file_flat.size());
      file_count.push_back(tokens.size() - 1);
      for (int i = 1; i < tokens.size(); i++) begin
        if (!is_number(tokens[i]) || $sscanf(tokens[i], "%f", number) != 1)
          $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, tokens[i]);
        file_flat.push_back(number);
      end
    end
    $fclose(fd);
    foreach (required[i])
      if (find_name(required[i]) < 0) $fatal(1, "parameter file %s: '%s' is missing", path, required[i]);

    // Copy into the named values
    vdd = scalar("vdd");
    vmid = scalar("vmid");
    window_low = scalar("window_low");
    window_high = scalar("window_high");
    for (int i = 0; i < vector_size("vco_v"); i++) vco_v.push_back(vector_value("vco_v", i));
    if (vco_v.size() < 2) $fatal(1, "parameter file %s: vco_v needs at least two voltages", path);
    for (int i = 1; i < vco_v.size(); i++)
      if (vco_v[i] <= vco_v[i - 1]) $fatal(1, "parameter file %s: vco_v must rise", path);
    for (int band = 0; band < 16; band++) begin
      band_name = $sformatf("vco_f_%0d", band);
      if (vector_size(band_name) != vco_v.size())
        $fatal(1, "parameter file %s: %s has %0d values against %0d in vco_v", path, band_name,
               vector_size(band_name), vco_v.size());
      for (int i = 0; i < vco_v.size(); i++) vco_f.push_back(vector_value(band_name, i));
    end
    if (vco_v.size() > VCO_POINTS_MAX) $fatal(1, "parameter file %s: more than %0d vco_v points", path, VCO_POINTS_MAX);
    vco_points = vco_v.size();
    for (int i = 0; i < vco_points; i++) vco_table_v[i] = vco_v[i];
    for (int band = 0; band < 16; band++)
      for (int i = 0; i + 1 < vco_points; i++) begin
        vco_table_slope[band][i] = (vco_f[band * vco_points + i + 1] - vco_f[band * vco_points + i])
                                   / (vco_v[i + 1] - vco_v[i]);
        vco_table_offset[band][i] = vco_f[band * vco_points + i] - vco_table_slope[band][i] * vco_v[i];
      end
    kpd_v_per_s = scalar("kpd_v_per_s");
    held_limit_v = scalar("held_limit_v");
    pump_gm = scalar("pump_gm");
    pump_offset_a = scalar("pump_offset_a");
    pulse_width_s = scalar("pulse_width_s");
    pulse_delay_s = scalar("pulse_delay_s");
    filter_r = scalar("filter_r");
    filter_c1 = scalar("filter_c1");
    filter_c2 = scalar("filter_c2");
    preset_tau_s = scalar("preset_tau_s");
    helper_current_a = scalar("helper_current_a");
    pfd_reset_s = scalar("pfd_reset_s");
    monitor_delay_s = scalar("monitor_delay_s");
    divider_delay_s = scalar("divider_delay_s");
    divider_max_hz = scalar("divider_max_hz");
    divider_pass_share = scalar("divider_pass_share");
    ref_delay_s = scalar("ref_delay_s");
    in_window_s = scalar("in_window_s");
    ref_missing_counts = int'(scalar("ref_missing_counts"));
    vco_start_s = scalar("vco_start_s");
    held_common_v = scalar("held_common_v");
    if (vco_start_s < 0) $fatal(1, "parameter file %s: vco_start_s must not be negative", path);
    if (filter_r <= 0 || filter_c1 <= 0 || filter_c2 <= 0 || preset_tau_s <= 0)
      $fatal(1, "parameter file %s: filter values must be positive", path);
    if (divider_pass_share < 0 || divider_pass_share > 1)
      $fatal(1, "parameter file %s: divider_pass_share %f lies outside 0 to 1", path, divider_pass_share);
    loaded = 1;
    $display("model parameters from %s", path);
  endfunction

  // The functions below run at every oscillator edge and are static, because automatic
  // functions cost Icarus several times more per call; none of them blocks or recurses.

  // Oscillator frequency of one band, linear between the table's voltages
  function int vco_index(input real v);
    int i;
    i = 0;
    while (i < vco_points - 2 && v > vco_table_v[i + 1]) i++;
    return i;
  endfunction

  function real vco_frequency(input int band, input real v);
    int i;
    i = vco_index(v);
    return vco_table_offset[band][i] + vco_table_slope[band][i] * v;
  endfunction

  // Filter state after dt seconds of constant current
  // vctrl sits on C2 and reaches C1 through R; the charge mean moves with the current and the
  // node difference settles with tau = R C1 C2 / (C1 + C2).
  function real filter_difference(input real vctrl, input real plate, input real current,
                                            input real dt);
    real total, tau, settled;
    total = filter_c1 + filter_c2;
    tau = filter_r * filter_c1 * filter_c2 / total;
    settled = current * filter_r * filter_c1 / total;
    return settled + (vctrl - plate - settled) * $exp(-dt / tau);
  endfunction

  function real filter_vctrl(input int mode, input real vctrl, input real plate, input real current,
                                       input real dt);
    real total;
    case (mode)
      FILTER_PRESET: return vmid + (vctrl - vmid) * $exp(-dt / preset_tau_s);
      FILTER_PINNED_HIGH: return vdd;
      FILTER_PINNED_LOW: return 0.0;
      default: begin
        total = filter_c1 + filter_c2;
        return (filter_c1 * plate + filter_c2 * vctrl) / total + current * dt / total
               + filter_c1 / total * filter_difference(vctrl, plate, current, dt);
      end
    endcase
  endfunction

  function real filter_plate(input int mode, input real vctrl, input real plate, input real current,
                                       input real dt);
    case (mode)
      FILTER_PRESET: return vmid + (plate - vmid) * $exp(-dt / preset_tau_s);
      FILTER_PINNED_HIGH: return vdd - (vdd - plate) * $exp(-dt / (filter_r * filter_c1));
      FILTER_PINNED_LOW: return plate * $exp(-dt / (filter_r * filter_c1));
      default: return filter_vctrl(mode, vctrl, plate, current, dt) - filter_difference(vctrl, plate, current, dt);
    endcase
  endfunction

  // Integral of vctrl over dt seconds of constant current
  function real filter_integral(input int mode, input real vctrl, input real plate, input real current,
                                          input real dt);
    real total, tau, mean, difference, settled;
    case (mode)
      FILTER_PRESET: return vmid * dt + (vctrl - vmid) * preset_tau_s * (1.0 - $exp(-dt / preset_tau_s));
      FILTER_PINNED_HIGH: return vdd * dt;
      FILTER_PINNED_LOW: return 0.0;
      default: begin
        total = filter_c1 + filter_c2;
        tau = filter_r * filter_c1 * filter_c2 / total;
        mean = (filter_c1 * plate + filter_c2 * vctrl) / total;
        difference = vctrl - plate;
        settled = current * filter_r * filter_c1 / total;
        return mean * dt + current * dt * dt / (2.0 * total)
               + filter_c1 / total * (settled * dt + (difference - settled) * tau * (1.0 - $exp(-dt / tau)));
      end
    endcase
  endfunction

  // Tank phase in cycles after dt seconds, from the band and the filter state at the start
  // A table point crossed inside one interval is integrated on the segment of the mean voltage.
  function real tank_advance(input int band, input int mode, input real vctrl, input real plate,
                                       input real current, input real dt);
    real area;
    int i;
    if (dt <= 0.0) return 0.0;
    area = filter_integral(mode, vctrl, plate, current, dt);
    i = vco_index(area / dt);
    return vco_table_offset[band][i] * dt + vco_table_slope[band][i] * area;
  endfunction

  // Time after the start at which the tank has advanced by cycles
  function real tank_time(input int band, input int mode, input real vctrl, input real plate,
                                    input real current, input real cycles);
    real t, error;
    t = cycles / vco_frequency(band, vctrl);
    for (int i = 0; i < 30; i++) begin
      error = tank_advance(band, mode, vctrl, plate, current, t) - cycles;
      t = t - error / vco_frequency(band, filter_vctrl(mode, vctrl, plate, current, t));
      if (error < 1e-9 && error > -1e-9) break;
    end
    return t;
  endfunction

endpackage
