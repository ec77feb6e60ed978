// Real-number model of the dibble-lumen readout channel.

`timescale 1ns / 1ps

module lumen_channel (
  input  real  pd1, pd2, pd3, pd4,   // photocurrents out of the cathodes, A (light discharges x, so vo rises)
  input  real  vref,                 // V
  input  real  vtest,                // V, test-mode drive of Ct
  output real  out,                  // V, buffered CDS output, held while rd is low
  input  logic rst, sel1, sel2, sel3, sel4, ref1, trk1, trk2, clr, xfer, rd, test
);

  // PARAMETERS
  // Typical values from `signoff sim signoff/lumen.toml model --corner tt`
  // (its lumen_params.txt, extracted core).
  real cfb             = 10.922e-15;  // F
  real ct              = 10.968e-15;  // F
  real loop_gain       = 27602.0;     // V/V
  real beta            = 0.07500;
  real lag_s           = 6.673e-6;    // s
  real vg              = 0.41883;     // V
  real vo_min          = 0.00630;     // V
  real vo_max          = 1.62825;     // V
  real reset_step      = 9.27e-3;     // V, vo's step when rst falls
  real stack_gain      = 0.95210;
  real inj_v           = -1.286e-3;   // V
  real follower_gain   = 0.99481;
  real follower_offset = 0.48640;     // V
  real idark           = 3.80e-15;    // A
  real idark_fixed     = 0.17e-15;    // A, part of idark that does not change with temperature
  real idark_temp      = 27.0;        // C
  real idark_double_c  = 6.64;        // C
  real temp            = 27.0;        // C
  real grid_s          = 0.5e-6;      // s, update interval of vo between control edges

  // NODE LEVELS
  real vo;                   // amplifier output, V
  real cds;                  // top of the C1-C2 stack, V
  real vo_t1;                // start sample on C1, V
  real vo_t2;                // end sample on C2, V

  // INTEGRATION STATE
  real charge;               // charge taken from x since rst fell, C
  real current;              // current out of x since the last update, A
  real drive_at_reset;       // far plate of Ct when rst fell, V
  real updated_at;           // s

  // PARAMETER FILE
  // Icarus cannot take a case statement on strings, so the names are
  // compared one by one.
  string params_file;
  string line;
  string name;
  /* verilator lint_off UNUSEDSIGNAL */
  string extra;              // a third field, which only a garbled line has
  /* verilator lint_on UNUSEDSIGNAL */
  real   value;
  int    fields;
  int    file;

  task set_param();
    if      (name == "cfb")             cfb             = value;
    else if (name == "ct")              ct              = value;
    else if (name == "loop_gain")       loop_gain       = value;
    else if (name == "beta")            beta            = value;
    else if (name == "lag_s")           lag_s           = value;
    else if (name == "vg")              vg              = value;
    else if (name == "vo_min")          vo_min          = value;
    else if (name == "vo_max")          vo_max          = value;
    else if (name == "reset_step")      reset_step      = value;
    else if (name == "stack_gain")      stack_gain      = value;
    else if (name == "inj_v")           inj_v           = value;
    else if (name == "follower_gain")   follower_gain   = value;
    else if (name == "follower_offset") follower_offset = value;
    else if (name == "idark")           idark           = value;
    else if (name == "idark_fixed")     idark_fixed     = value;
    else if (name == "idark_temp")      idark_temp      = value;
    else if (name == "idark_double_c")  idark_double_c  = value;
    else if (name == "temp")            temp            = value;
    else if (name == "grid_s")          grid_s          = value;
    else $fatal(1, "lumen_channel: unknown parameter %s in %s", name, params_file);
  endtask

  initial begin
    if ($value$plusargs("lumen_params=%s", params_file)) begin
      file = $fopen(params_file, "r");
      if (file == 0)
        $fatal(1, "lumen_channel: cannot read parameter file %s", params_file);
      while ($fgets(line, file) != 0) begin
        for (int i = 0; i < line.len(); i++)
          if (line[i] == "#") begin
            line = line.substr(0, i - 1);
            break;
          end
        name   = "";
        fields = $sscanf(line, "%s %f %s", name, value, extra);
        if (fields == 3)
          $fatal(1, "lumen_channel: more than one value for %s in %s", name, params_file);
        else if (fields == 2)
          set_param();
        else if (name != "")
          $fatal(1, "lumen_channel: no value for %s in %s", name, params_file);
      end
      $fclose(file);
    end
  end

  // EQUATIONS
  // Closed-loop share of the charge that reaches Cfb.
  function automatic real loop_share();
    return 1.0 / (1.0 + 1.0 / (loop_gain * beta));
  endfunction

  function automatic real leakage();
    return idark_fixed + (idark - idark_fixed) * $pow(2.0, (temp - idark_temp) / idark_double_c);
  endfunction

  function automatic real x_current();
    return (sel1 ? pd1 : 0.0) + (sel2 ? pd2 : 0.0) + (sel3 ? pd3 : 0.0) + (sel4 ? pd4 : 0.0)
           + leakage();
  endfunction

  function automatic real drive_level();
    return test ? vtest : vref;
  endfunction

  // While C1 hangs on vo the ramp lags by a further slope times C1 / (beta gm),
  // which vo makes up when trk1 opens.
  function automatic real vo_level();
    real slope;
    real level;
    slope = loop_share() * current / cfb;
    level = vg + reset_step
            + loop_share() * (charge - ct * (drive_level() - drive_at_reset)) / cfb
            - (trk1 ? slope * lag_s : 0.0);
    if (level > vo_max) level = vo_max;
    if (level < vo_min) level = vo_min;
    return level;
  endfunction

  function automatic real stack(input real start_sample, input real end_sample);
    return vref + inj_v - stack_gain * (end_sample - start_sample);
  endfunction

  function automatic real follower(input real level);
    return follower_offset + follower_gain * level;
  endfunction

  // Out level of a frame at iph on the selected input and t2 - t1 = tint_s,
  // while vo stays within its range.
  function automatic real expected_out(input real iph, input real tint_s);
    real step;
    step = loop_share() * (iph + leakage()) * (tint_s + lag_s) / cfb;
    return follower(stack(0.0, step));
  endfunction

  // UPDATE
  // The current on x is constant between events, so the charge is exact when
  // it is brought up to date before each input is applied.
  task automatic advance();
    real now;
    now = $realtime * 1e-9;
    if (!rst)
      charge = charge + current * (now - updated_at);
    updated_at = now;
  endtask

  task automatic settle();
    if (rst) begin
      charge         = 0.0;
      drive_at_reset = drive_level();
      vo             = vg;
    end else begin
      vo = vo_level();
    end
    current = x_current();
    if (clr)
      cds = vref;
    if (rd)
      out = follower(cds);
  endtask

  initial begin
    charge         = 0.0;
    current        = 0.0;
    updated_at     = 0.0;
    drive_at_reset = 0.0;
    vo             = 0.0;
    vo_t1          = 0.0;
    vo_t2          = 0.0;
    cds            = 0.0;
    out            = 0.0;
    #0 settle();
  end

  // SAMPLES AND TRANSFER
  // Each sample is taken by the switch on its capacitor's fixed plate.
  always @(negedge ref1) begin
    advance();
    settle();
    if (trk1) vo_t1 = vo;
  end

  always @(negedge clr) begin
    advance();
    settle();
    if (trk2) vo_t2 = vo;
  end

  always @(posedge xfer) begin
    advance();
    settle();
    if (!clr) cds = stack(vo_t1, vo_t2);
    if (rd) out = follower(cds);
  end

  // INPUTS AND TIME GRID
  always @(rst or sel1 or sel2 or sel3 or sel4 or trk1 or trk2 or clr or rd or test
           or pd1 or pd2 or pd3 or pd4 or vref or vtest) begin
    advance();
    settle();
  end

  always begin
    #(grid_s * 1e9);
    advance();
    settle();
  end

endmodule
