// Real-number model of the gazelle-track flip-around sample-and-hold.
module gazelle_sh #(
  parameter real STEP = 100e-12                   // solver tick, s
) (
  input  logic tick,                              // solver clock, one update a tick
  input  logic p1e,                               // track: input and top-plate switches closed
  input  logic p2,                                // hold: flip switches closed
  input  real  inp,                               // source voltages ahead of the 200 ohm source resistance
  input  real  inn,
  input  real  vcm,
  output real  outp,
  output real  outn
);

  // SCOPE
  // Track is solved for each half of the differential pair and hold for the differential output.
  // The model carries Ron(v) of the input and top-plate switches, the OTA's incremental gain
  // A(vout) over the held range, the hold loop's crossover and phase margin, its slew rate, and
  // the input-referred offset with its part even in the held sample. It leaves out noise, the
  // common mode itself (the outputs sit on VCM), charge injection and clock feedthrough, the flip
  // switches' Ron, the next stage's precharge kick, and any memory of the last sample at the
  // start of a track.

  localparam int ROWS = 128;
  localparam int INPUT = 0, TOP = 1, GAIN = 2;    // tables
  localparam real PI = 3.14159265358979;

  // PARAMETERS, READ FROM THE FILE GIVEN BY +parameters=
  real rs, cs, vx, beta, crossover, margin, slew, offset, even;
  real table_v [3][ROWS];                         // ascending voltages of each table
  real table_y [3][ROWS];                         // Ron in ohm, or 1/A for the gain
  real table_sum [ROWS];                          // integral of 1/A from the first gain point
  int  rows [3];

  // DERIVED CONSTANTS
  real pole;                                      // second pole of the hold loop, rad/s
  real drive;                                     // first-stage integrator gain, rad/s
  real decay;                                     // exp(-STEP * pole)
  real zero_sum;                                  // integral of 1/A from the first gain point to 0 V

  // STATE
  real cap_p, cap_n;                              // voltage across each Cs, bottom less top plate
  real source_p, source_n;                        // source at the last tick
  real ron_in_p, ron_in_n, ron_top_p, ron_top_n;  // Ron at the last tick
  real held;                                      // differential charge sampled at the p1e edge
  real stage, vout;                               // first-stage output and differential output
  logic p1e_last;

  // TABLES
  // Piecewise-linear in v, held flat outside the measured points.
  function automatic real lookup(input int which, input real v);
    int last;
    last = rows[which] - 1;
    if (v <= table_v[which][0]) return table_y[which][0];
    for (int k = 1; k <= last; k++)
      if (v <= table_v[which][k])
        return table_y[which][k-1] + (table_y[which][k] - table_y[which][k-1])
               * (v - table_v[which][k-1]) / (table_v[which][k] - table_v[which][k-1]);
    return table_y[which][last];
  endfunction

  // Integral of 1/A from the first gain point to v, exact on each linear piece.
  function automatic real gain_integral(input real v);
    int last;
    real inverse;
    last = rows[GAIN] - 1;
    if (v <= table_v[GAIN][0]) return (v - table_v[GAIN][0]) * table_y[GAIN][0];
    for (int k = 1; k <= last; k++)
      if (v <= table_v[GAIN][k]) begin
        inverse = lookup(GAIN, v);
        return table_sum[k-1] + 0.5 * (v - table_v[GAIN][k-1]) * (table_y[GAIN][k-1] + inverse);
      end
    return table_sum[last] + (v - table_v[GAIN][last]) * table_y[GAIN][last];
  endfunction

  // OTA input that holds a differential output v: the integral of 1/A(u) from 0 to v, where A is
  // the incremental gain measured at each point.
  function automatic real ota_input(input real v);
    return gain_integral(v) - zero_sum;
  endfunction

  // PARAMETER FILE
  // Lines are "name value" or, for tables, "name v value", in SI units; # starts a comment.
  // A missing file, an unknown name, a short or extra field, or a missing name is fatal.
  initial begin
    string path, line, name, extra;
    string scalars [9];
    real value [9];
    bit seen [9];
    int fd, fields, which, known;
    real x, y;

    scalars = '{"rs_ohm", "cs_f", "vx_v", "beta", "crossover_hz", "phase_margin_deg", "slew_v_per_s", "offset_v", "even_per_v2"};
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "gazelle_sh: no +parameters=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "gazelle_sh: parameter file %s cannot be opened", path);
    rows = '{0, 0, 0};
    foreach (seen[k]) seen[k] = 1'b0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      name = "";
      fields = $sscanf(line, "%s %f %f %s", name, x, y, extra);
      if (fields <= 0 || name == "" || name.substr(0, 0) == "#") continue;
      which = name == "ron_input" ? INPUT : name == "ron_top" ? TOP : name == "gain" ? GAIN : -1;
      if (which < 0) begin
        known = -1;
        foreach (scalars[k]) if (scalars[k] == name) known = k;
        if (known < 0) $fatal(1, "gazelle_sh: %s: unknown or garbled line '%s'", path, name);
        if (fields != 2) $fatal(1, "gazelle_sh: %s: '%s' needs one number", path, name);
        if (seen[known]) $fatal(1, "gazelle_sh: %s: '%s' is given twice", path, name);
        value[known] = x;
        seen[known] = 1;
      end else begin
        if (fields != 3) $fatal(1, "gazelle_sh: %s: '%s' needs a voltage and a value", path, name);
        if (rows[which] == ROWS) $fatal(1, "gazelle_sh: %s: more than %0d %s rows", path, ROWS, name);
        if (y <= 0.0) $fatal(1, "gazelle_sh: %s: %s %g at %g V is not positive", path, name, y, x);
        if (rows[which] > 0 && x <= table_v[which][rows[which]-1])
          $fatal(1, "gazelle_sh: %s: %s rows are not in ascending voltage", path, name);
        table_v[which][rows[which]] = x;
        table_y[which][rows[which]] = which == GAIN ? 1.0 / y : y;
        rows[which]++;
      end
    end
    $fclose(fd);
    foreach (scalars[k])
      if (!seen[k]) $fatal(1, "gazelle_sh: %s lacks %s", path, scalars[k]);
    if (rows[INPUT] < 2 || rows[TOP] < 2 || rows[GAIN] < 2)
      $fatal(1, "gazelle_sh: %s needs at least two rows of ron_input, ron_top and gain", path);
    rs = value[0];
    cs = value[1];
    vx = value[2];
    beta = value[3];
    crossover = value[4];
    margin = value[5];
    slew = value[6];
    offset = value[7];
    even = value[8];
    if (rs < 0.0 || cs <= 0.0 || beta <= 0.0 || beta > 1.0 || crossover <= 0.0 || slew <= 0.0
        || margin <= 0.0 || margin >= 90.0)
      $fatal(1, "gazelle_sh: %s: a parameter is out of its range", path);

    // GAIN INTEGRAL AT THE TABLE POINTS
    table_sum[0] = 0.0;
    for (int k = 1; k < rows[GAIN]; k++)
      table_sum[k] = table_sum[k-1] + 0.5 * (table_v[GAIN][k] - table_v[GAIN][k-1]) * (table_y[GAIN][k] + table_y[GAIN][k-1]);
    zero_sum = gain_integral(0.0);

    // HOLD LOOP
    // Loop gain T(s) = K / (s (1 + s/pole)) crosses 1 at the crossover wc with the given phase
    // margin: pole = wc tan(PM), K = wc sqrt(1 + (wc/pole)^2). The first stage integrates at K/beta.
    pole = 2.0 * PI * crossover * $tan(margin * PI / 180.0);
    drive = 2.0 * PI * crossover * $sqrt(1.0 + (2.0 * PI * crossover / pole) ** 2) / beta;
    decay = $exp(-STEP * pole);
    if (drive * beta * STEP > 0.5) $fatal(1, "gazelle_sh: %s: crossover too high for a %g s tick", path, STEP);

    cap_p = 0.0;
    cap_n = 0.0;
    source_p = 0.0;
    source_n = 0.0;
    ron_in_p = table_y[INPUT][0];
    ron_in_n = table_y[INPUT][0];
    ron_top_p = lookup(TOP, vx);
    ron_top_n = ron_top_p;
    held = 0.0;
    stage = 0.0;
    vout = 0.0;
    p1e_last = 1'b0;
  end

  // TRACK, ONE HALF
  // Cs charges from the source through Rs, Ron_in(v) at the switch's input node and Ron_top(v) at
  // the top plate: d(cap)/dt = (source - vx - cap) / tau, tau = (Rs + Ron_in + Ron_top) Cs.
  // The step is exact for a source that is linear over the tick, with the Rons of the last tick.
  function automatic real track(input real cap, input real earlier, input real later, input real tau);
    real slope, ratio;
    slope = (later - earlier) / STEP;
    ratio = $exp(-STEP / tau);
    return (later - vx) - tau * slope + (cap - (earlier - vx) + tau * slope) * ratio;
  endfunction

  always @(posedge tick) begin
    real current_p, current_n, excess, rate;

    if (p1e) begin
      cap_p <= track(cap_p, source_p, inp, (rs + ron_in_p + ron_top_p) * cs);
      cap_n <= track(cap_n, source_n, inn, (rs + ron_in_n + ron_top_n) * cs);

      // Each Ron follows the voltage at its own switch: the input node after Rs, the top plate above VX.
      current_p = (inp - vx - cap_p) / (rs + ron_in_p + ron_top_p);
      current_n = (inn - vx - cap_n) / (rs + ron_in_n + ron_top_n);
      ron_in_p <= lookup(INPUT, inp - current_p * rs);
      ron_in_n <= lookup(INPUT, inn - current_n * rs);
      ron_top_p <= lookup(TOP, vx + current_p * ron_top_p);
      ron_top_n <= lookup(TOP, vx + current_n * ron_top_n);
    end

    // SAMPLE AT THE P1E EDGE
    // The top plates open, so the differential charge on Cs is kept whatever the bottom plates do.
    if (p1e_last && !p1e) held <= cap_p - cap_n;
    p1e_last <= p1e;

    // HOLD
    // Charge on the top plates gives the OTA input beta (held + offset - vout), against the input
    // ota_input(vout) that the OTA needs for vout. The offset has a part even in the held sample,
    // offset + even held^2, as measured from full-scale holds of both signs. The first stage
    // integrates the excess at K/beta, limited to the slew rate, and the output follows it
    // through the second pole. In steady state the excess is zero.
    if (p2) begin
      excess = beta * (held + offset + even * held * held - vout) - ota_input(vout);
      rate = drive * excess;
      if (rate > slew) rate = slew;
      if (rate < -slew) rate = -slew;
      // Exact for a first stage that ramps over the tick.
      stage <= stage + rate * STEP;
      vout <= stage + rate * STEP - rate / pole + (vout - stage + rate / pole) * decay;
    end else begin
      // The reset switch shorts the outputs outside hold.
      stage <= 0.0;
      vout <= 0.0;
    end

    source_p <= inp;
    source_n <= inn;
  end

  assign outp = vcm + 0.5 * vout;
  assign outn = vcm - 0.5 * vout;

endmodule
