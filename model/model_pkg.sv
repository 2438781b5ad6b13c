// The model's block parameters at one corner: the parameter file between the model's fit
// (benches/model_fit.py writes it) and the model (this package reads it); this header gives its format.
//
// The file is plain text, one "key = value" a line, "#" comments; each figure in the unit its name gives.
// Every key marked REQUIRED below must be present; t_refb_ps is optional (REFB's own delay, taken
// as t_refbuf_ps without it); a key the model does not know is reported and left aside.
`timescale 1ps / 1fs
package model_pkg;

  localparam real F_REF_MHZ = 250.0;          // reference frequency
  localparam real T_REF_PS  = 4000.0;         // its period

  typedef struct {
    real temp_c;                // die temperature of the corner (the fit's temperature)
    real vdd_v;
    real f_band_ghz[64];        // DCO frequency at each band with I = 64, P = 15
    real kp_mhz_n16, ki_mhz_n16, kp_mhz_n26, ki_mhz_n26;  // steps at the operating codes for 4.0 / 6.5 GHz
    int  band_n16, i_n16, band_n26, i_n26;                // those codes
    real kb_pct_n16, kb_pct_n26;                          // band step there, % of frequency
    real duty_pct;              // DCO high time, % of the period, at the TDC's CAL tap
    real tdc_step_ps;           // TDC mean step
    real tdc_range_ps;          // TDC resolved span
    real tdc_lock_offset_ps;    // REF minus DIVR edge time at the middle of code 16 (the lock point)
    real t_refbuf_ps;           // REF_IN to REF (rising) delay
    real t_refb_ps;             // REF_IN (falling) to REFB (rising) delay; optional, t_refbuf_ps if absent
    real t_divr_ps;             // DCO rising edge to DIVR rising edge (divider first cell plus retime)
    real tempco_ppm_c;          // DCO frequency temperature coefficient
  } params_t;

  localparam string REQUIRED[19] = '{"temp_c", "vdd_v", "kp_mhz_n16", "ki_mhz_n16", "kp_mhz_n26",
    "ki_mhz_n26", "band_n16", "i_n16", "band_n26", "i_n26", "kb_pct_n16", "kb_pct_n26", "duty_pct",
    "tdc_step_ps", "tdc_range_ps", "tdc_lock_offset_ps", "t_refbuf_ps", "t_divr_ps", "tempco_ppm_c"};

  // Reads PATH into P. Returns the number of required keys missing or unreadable (0: all present), or -1
  // when the file can't be opened. Each problem is printed with its line.
  function automatic int read_params(input string path, output params_t p);
    int    fd, lineno, nread, missing;
    string line, key, value;
    real   v;
    bit    seen[string];
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model: parameter file %s can't be opened", path);
      return -1;
    end
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      lineno++;
      // drop a comment and the line's end
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin line = line.substr(0, k - 1); break; end
      key = ""; value = "";
      nread = $sscanf(line, "%s = %s", key, value);
      if (nread <= 0 || key == "") continue;
      if (nread != 2) begin
        $display("model: %s line %0d not read: %s", path, lineno, line);
        continue;
      end
      if (key == "corner") begin seen[key] = 1; continue; end
      if ($sscanf(value, "%f", v) != 1 || v != v) begin
        $display("model: %s line %0d: %s is not a number (%s)", path, lineno, key, value);
        continue;
      end
      seen[key] = 1;
      if (key.len() > 11 && key.substr(0, 10) == "f_band_ghz_") begin
        int b;
        b = key.substr(11, key.len() - 1).atoi();
        if (b >= 0 && b < 64) p.f_band_ghz[b] = v;
        continue;
      end
      case (key)
        "temp_c":             p.temp_c = v;
        "vdd_v":              p.vdd_v = v;
        "kp_mhz_n16":         p.kp_mhz_n16 = v;
        "ki_mhz_n16":         p.ki_mhz_n16 = v;
        "kp_mhz_n26":         p.kp_mhz_n26 = v;
        "ki_mhz_n26":         p.ki_mhz_n26 = v;
        "band_n16":           p.band_n16 = int'(v);
        "i_n16":              p.i_n16 = int'(v);
        "band_n26":           p.band_n26 = int'(v);
        "i_n26":              p.i_n26 = int'(v);
        "kb_pct_n16":         p.kb_pct_n16 = v;
        "kb_pct_n26":         p.kb_pct_n26 = v;
        "duty_pct":           p.duty_pct = v;
        "tdc_step_ps":        p.tdc_step_ps = v;
        "tdc_range_ps":       p.tdc_range_ps = v;
        "tdc_lock_offset_ps": p.tdc_lock_offset_ps = v;
        "t_refbuf_ps":        p.t_refbuf_ps = v;
        "t_refb_ps":          p.t_refb_ps = v;
        "t_divr_ps":          p.t_divr_ps = v;
        "tempco_ppm_c":       p.tempco_ppm_c = v;
        default: $display("model: %s line %0d: key %s is not the model's, left aside", path, lineno, key);
      endcase
    end
    $fclose(fd);
    if (!seen.exists("t_refb_ps")) p.t_refb_ps = p.t_refbuf_ps;
    missing = 0;
    for (int b = 0; b < 64; b++)
      if (!seen.exists($sformatf("f_band_ghz_%0d", b))) begin
        $display("model: %s: f_band_ghz_%0d missing", path, b);
        missing++;
      end
    foreach (REQUIRED[k])
      if (!seen.exists(REQUIRED[k])) begin
        $display("model: %s: %s missing", path, REQUIRED[k]);
        missing++;
      end
    return missing;
  endfunction

endpackage
