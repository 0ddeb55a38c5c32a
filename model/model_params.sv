// ============================================================================
// model_params.sv  Parameters and shared functions of the PLL model
// ============================================================================
`timescale 1ps/1fs

package model_params;

  localparam int BANDS    = 32;
  localparam int MAX_VOLT = 64;
  localparam int MAX_MODE = 32;

  // --------------------------------------------------------------------------
  // Parameter file values
  // --------------------------------------------------------------------------
  real vdd;
  real f_ref_hz;
  int  volt_count;
  real vctrl_v [MAX_VOLT];
  real freq_hz [BANDS][MAX_VOLT];
  int  mode_count;
  real mode_band  [MAX_MODE];
  real mode_ratio [MAX_MODE];
  real icp_up_a [BANDS];
  real icp_dn_a [BANDS];
  real compliance_lo;
  real compliance_hi;
  real pfd_reset_s;
  real divider_max_hz;
  real r_ohm;
  real c1_f;
  real c2_f;
  real force_v [3];
  real force_r_ohm;
  real leak_a;

  // --------------------------------------------------------------------------
  // Scenario settings
  // --------------------------------------------------------------------------
  real ring_scale   = 1.0;
  int  wrong_starts  = 0;
  real pin_hz        = 0.0;
  real fixed_hz      = 0.0;
  real leak_sign     = 1.0;
  real bias_tau_s    = 0.0;
  real bias_gain     = 0.0;

  int  loaded_keys = 0;

  // --------------------------------------------------------------------------
  // Loader
  // --------------------------------------------------------------------------
  // Lines are `name i j value`, with i and j zero for a scalar. An unknown
  // name stops the run, so a misspelt key cannot leave a value at zero.
  function automatic int load_file(string path);
    int    fd;
    int    rc;
    int    i;
    int    j;
    real   value;
    string name;

    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model error: cannot open parameter file %s", path);
      return 0;
    end
    volt_count = 0;
    mode_count = 0;
    while (!$feof(fd)) begin
      rc = $fscanf(fd, "%s %d %d %g\n", name, i, j, value);
      if (rc != 4) begin
        if (!$feof(fd)) begin
          $display("model error: unreadable line in %s", path);
          $fclose(fd);
          return 0;
        end
        break;
      end
      loaded_keys++;
      case (name)
        "vdd":            vdd = value;
        "f_ref_hz":       f_ref_hz = value;
        "vctrl_v":        begin vctrl_v[i] = value; if (i + 1 > volt_count) volt_count = i + 1; end
        "freq_hz":        freq_hz[i][j] = value;
        "unwanted_bands": begin mode_band[i] = value; if (i + 1 > mode_count) mode_count = i + 1; end
        "unwanted_ratio": mode_ratio[i] = value;
        "icp_up_a":       icp_up_a[i] = value;
        "icp_dn_a":       icp_dn_a[i] = value;
        "compliance_v":   if (i == 0) compliance_lo = value; else compliance_hi = value;
        "pfd_reset_s":    pfd_reset_s = value;
        "divider_max_hz": divider_max_hz = value;
        "r_ohm":          r_ohm = value;
        "c1_f":           c1_f = value;
        "c2_f":           c2_f = value;
        "force_v":        force_v[i] = value;
        "force_r_ohm":    force_r_ohm = value;
        "leak_a":         leak_a = value;
        default: begin
          $display("model error: unknown parameter %s", name);
          $fclose(fd);
          return 0;
        end
      endcase
    end
    $fclose(fd);
    return 1;
  endfunction

  // --------------------------------------------------------------------------
  // Ring tables
  // --------------------------------------------------------------------------
  // Linear in vctrl between table points, clamped at both ends.
  function automatic real wanted_hz(int band, real v);
    int k;
    if (v <= vctrl_v[0]) return freq_hz[band][0];
    if (v >= vctrl_v[volt_count - 1]) return freq_hz[band][volt_count - 1];
    for (k = 1; k < volt_count; k++)
      if (v <= vctrl_v[k])
        return freq_hz[band][k - 1] + (freq_hz[band][k] - freq_hz[band][k - 1])
               * (v - vctrl_v[k - 1]) / (vctrl_v[k] - vctrl_v[k - 1]);
    return freq_hz[band][volt_count - 1];
  endfunction

  function automatic real unwanted_ratio_at(int band);
    int k;
    real b;
    b = real'(band);
    if (mode_count == 0) return 0.0;
    if (b <= mode_band[0]) return mode_ratio[0];
    if (b >= mode_band[mode_count - 1]) return mode_ratio[mode_count - 1];
    for (k = 1; k < mode_count; k++)
      if (b <= mode_band[k]) begin
        // a latching end point (ratio 0) is not blended with an oscillating one
        if (mode_ratio[k - 1] == 0.0 || mode_ratio[k] == 0.0)
          return (b - mode_band[k - 1] < mode_band[k] - b) ? mode_ratio[k - 1] : mode_ratio[k];
        return mode_ratio[k - 1] + (mode_ratio[k] - mode_ratio[k - 1])
               * (b - mode_band[k - 1]) / (mode_band[k] - mode_band[k - 1]);
      end
    return mode_ratio[mode_count - 1];
  endfunction

endpackage
