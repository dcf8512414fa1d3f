// orpine_sigma real-number model

module orpine_model #(
    parameter bit ATTACHED = 0
) (
    input  logic clk,
    input  logic rls,
    output logic bs,
    output logic bz
);

  localparam int PARAMETERS = 43;
  localparam int TAPS = 4;
  localparam int STATES = 6;
  localparam int TAYLOR_TERMS = 14;
  localparam int MOST_SUBSTEPS = 1024;
  localparam int NOISE_STEPS = 8;
  localparam real MERGE = 1.0e-9;
  localparam int MOST_SEGMENTS = MOST_SUBSTEPS + 2 * NOISE_STEPS + TAPS + 3;
  localparam int MOST_KINDS = 2 * MOST_SEGMENTS;
  localparam real PI = 3.14159265358979323846;

  // parameter file names
  string names [0:PARAMETERS-1] = '{
    "period_s", "vref_v",
    "g_in_s", "g_in_sink_s",
    "g_fir_s", "g_fir_sink_s", "fir_delay_s",
    "g_r2_s", "g_r2_sink_s", "r2_delay_s",
    "g_comp0_s", "g_comp1_s", "g_comp2_s", "g_comp3_s",
    "g_comp_sink0_s", "g_comp_sink1_s", "g_comp_sink2_s", "g_comp_sink3_s",
    "comp_delay0_s", "comp_delay1_s", "comp_delay2_s", "comp_delay3_s",
    "c1_f", "c2_f", "c_ff_f", "cin1_f", "cin2_f",
    "a1", "gbw1_hz", "vos1_v", "swing1_v",
    "a2", "gbw2_hz", "vos2_v", "swing2_v",
    "comp_vos_v", "comp_delay_s", "t_sample_s", "t_retime_s", "t_dac_s",
    "noise_v2_hz", "r_source_ohm", "r_ref_ohm"
  };
  real values [0:PARAMETERS-1];
  bit seen [0:PARAMETERS-1];

  // block figures, per side, voltages differential
  real period_s, vref_v;
  real g_in_s, g_in_sink_s;
  real g_fir_s, g_fir_sink_s, fir_delay_s;
  real g_r2_s, g_r2_sink_s, r2_delay_s;
  real g_comp_s [0:TAPS-1];
  real g_comp_sink_s [0:TAPS-1];
  real comp_delay_tap_s [0:TAPS-1];
  real c1_f, c2_f, c_ff_f, cin1_f, cin2_f;
  real a1, gbw1_hz, vos1_v, swing1_v;
  real a2, gbw2_hz, vos2_v, swing2_v;
  real comp_vos_v, comp_delay_s, t_sample_s, t_retime_s, t_dac_s;
  real noise_v2_hz;
  real r_source_ohm, r_ref_ohm;

  // run options
  string parameter_path, bit_path, drive_path, q_path;
  int cycles, substeps, levels;
  real dc_v, amplitude_v, frequency_hz, phase_rad;
  real threshold_v, lower_vos_v;
  longint unsigned seed;
  bit ideal, open_loop, late;

  // differential states: integrator outputs and virtual grounds
  // x1_late and vg1_late belong to a copy of integrator 1 whose sources are delayed by the
  // R2 line, so x1_late(t) = x1(t - r2_delay_s) exactly and feeds R2.
  real x1, vg1, x1_late, vg1_late, q, vg2;

  // tap sources at the far end of each line, P side minus N side, and their transfer currents
  real fir_source [0:TAPS-1];
  real fir_late_source [0:TAPS-1];
  real comp_source [0:TAPS-1];
  real fir_current, fir_late_current, comp_current;

  // feedback level d = +1 or -1 of bit v[m], or 0 in the three-level mode, kept at index m + 4
  real feedback [];
  int decided;

  // one period split into segments at the sub-steps and at every edge
  real segment_start [0:MOST_SEGMENTS-1];
  real segment_end [0:MOST_SEGMENTS-1];
  int segment_kind [0:MOST_SEGMENTS-1];
  int held_kind [0:MOST_SEGMENTS-1];
  bit [TAPS+1:0] segment_switches [0:MOST_SEGMENTS-1];
  int fir_offset [0:MOST_SEGMENTS-1];
  int fir_late_offset [0:MOST_SEGMENTS-1];
  int comp_offset [0:TAPS*MOST_SEGMENTS-1];
  int noise_offset [0:MOST_SEGMENTS-1];
  int noise_late_offset [0:MOST_SEGMENTS-1];
  int segments, kinds, sample_segment, held_cycles;

  // state matrix and source vectors of the circuit
  real jacobian [0:STATES*STATES-1];
  real offset_rate [0:STATES-1];
  real i1_rate [0:STATES-1];
  real late_rate [0:STATES-1];
  real i2_rate [0:STATES-1];

  // exact step of each segment kind: phi row-major, then the weights of the sources
  real kind_length [0:MOST_KINDS-1];
  bit kind_held [0:MOST_KINDS-1];
  real phi [0:STATES*STATES*MOST_KINDS-1];
  real sin_weight [0:STATES*MOST_KINDS-1];
  real cos_weight [0:STATES*MOST_KINDS-1];
  real i1_weight [0:STATES*MOST_KINDS-1];
  real late_weight [0:STATES*MOST_KINDS-1];
  real i2_weight [0:STATES*MOST_KINDS-1];
  real offset_weight [0:STATES*MOST_KINDS-1];
  real rotation [0:4*MOST_KINDS-1];

  // noise generator and the record of held noise values
  longint unsigned noise_state;
  real noise_sigma, noise_spare;
  bit noise_has_spare;
  real noise_record [];
  int noise_mask, noise_drawn;

  // input phase at the start of the segment
  real sine, cosine;
  int bit_file, drive_file, q_file;

  // read the parameter file
  task automatic read_parameter_file(input string path);
    int file, count, index, line_number;
    string line, name, equals, extra;
    real value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ERROR: parameter file %s cannot be opened", path);
    for (int k = 0; k < PARAMETERS; k++)
      seen[k] = 0;
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      name = "";
      count = $sscanf(line, "%s", name);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s %s %f %s", name, equals, value, extra);
      if (count != 3 || equals != "=")
        $fatal(1, "ERROR: %s line %0d is not 'name = finite number': %s", path, line_number, line);
      if (value != value || value > 1.0e300 || value < -1.0e300)
        $fatal(1, "ERROR: %s line %0d: %s is not finite", path, line_number, name);
      index = -1;
      for (int k = 0; k < PARAMETERS; k++)
        if (names[k] == name)
          index = k;
      if (index < 0)
        $fatal(1, "ERROR: %s line %0d: unknown parameter %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "ERROR: %s line %0d: %s is given twice", path, line_number, name);
      seen[index] = 1;
      values[index] = value;
    end
    $fclose(file);
    for (int k = 0; k < PARAMETERS; k++)
      if (!seen[k])
        $fatal(1, "ERROR: %s has no value for %s", path, names[k]);
  endtask

  function automatic real figure(input string name);
    for (int k = 0; k < PARAMETERS; k++)
      if (names[k] == name)
        return values[k];
    $fatal(1, "ERROR: no parameter %s", name);
    return 0.0;
  endfunction

  // copy the figures and check they describe a circuit
  task automatic take_parameters;
    period_s = figure("period_s");
    vref_v = figure("vref_v");
    g_in_s = figure("g_in_s");
    g_in_sink_s = figure("g_in_sink_s");
    g_fir_s = figure("g_fir_s");
    g_fir_sink_s = figure("g_fir_sink_s");
    fir_delay_s = figure("fir_delay_s");
    g_r2_s = figure("g_r2_s");
    g_r2_sink_s = figure("g_r2_sink_s");
    r2_delay_s = figure("r2_delay_s");
    for (int k = 0; k < TAPS; k++) begin
      g_comp_s[k] = figure($sformatf("g_comp%0d_s", k));
      g_comp_sink_s[k] = figure($sformatf("g_comp_sink%0d_s", k));
      comp_delay_tap_s[k] = figure($sformatf("comp_delay%0d_s", k));
    end
    c1_f = figure("c1_f");
    c2_f = figure("c2_f");
    c_ff_f = figure("c_ff_f");
    cin1_f = figure("cin1_f");
    cin2_f = figure("cin2_f");
    a1 = figure("a1");
    gbw1_hz = figure("gbw1_hz");
    vos1_v = figure("vos1_v");
    swing1_v = figure("swing1_v");
    a2 = figure("a2");
    gbw2_hz = figure("gbw2_hz");
    vos2_v = figure("vos2_v");
    swing2_v = figure("swing2_v");
    comp_vos_v = figure("comp_vos_v");
    comp_delay_s = figure("comp_delay_s");
    t_sample_s = figure("t_sample_s");
    t_retime_s = figure("t_retime_s");
    t_dac_s = figure("t_dac_s");
    noise_v2_hz = figure("noise_v2_hz");
    r_source_ohm = figure("r_source_ohm");
    r_ref_ohm = figure("r_ref_ohm");

    if (period_s <= 0.0 || vref_v <= 0.0)
      $fatal(1, "ERROR: period_s and vref_v must be positive");
    if (g_in_s <= 0.0 || g_fir_s <= 0.0 || g_r2_s <= 0.0)
      $fatal(1, "ERROR: g_in_s, g_fir_s and g_r2_s must be positive");
    if (g_in_sink_s < 0.0 || g_fir_sink_s < 0.0 || g_r2_sink_s < 0.0)
      $fatal(1, "ERROR: a sink conductance is negative");
    for (int k = 0; k < TAPS; k++)
      if (g_comp_s[k] < 0.0 || g_comp_sink_s[k] < 0.0 || comp_delay_tap_s[k] < 0.0)
        $fatal(1, "ERROR: compensation tap %0d has a negative conductance or delay", k);
    if (fir_delay_s < 0.0 || r2_delay_s < 0.0 || comp_delay_s < 0.0)
      $fatal(1, "ERROR: a delay is negative");
    if (c1_f <= 0.0 || c2_f <= 0.0 || c_ff_f < 0.0 || cin1_f < 0.0 || cin2_f < 0.0)
      $fatal(1, "ERROR: c1_f and c2_f must be positive, c_ff_f, cin1_f and cin2_f not negative");
    if (a1 <= 1.0 || a2 <= 1.0 || gbw1_hz <= 0.0 || gbw2_hz <= 0.0)
      $fatal(1, "ERROR: OTA gains must exceed 1 and their GBW be positive");
    if (swing1_v <= 0.0 || swing2_v <= 0.0 || noise_v2_hz < 0.0)
      $fatal(1, "ERROR: swings must be positive and noise_v2_hz not negative");
    if (t_sample_s < 0.0 || t_sample_s >= period_s || t_dac_s >= period_s)
      $fatal(1, "ERROR: t_sample_s and t_dac_s must lie inside one period");
    if (t_retime_s < 0.0 || t_retime_s > t_dac_s)
      $fatal(1, "ERROR: t_retime_s must lie between the CLK edge and t_dac_s");
    if (r_source_ohm < 0.0 || r_ref_ohm < 0.0)
      $fatal(1, "ERROR: r_source_ohm and r_ref_ohm must not be negative");
    take_drive_resistances();
  endtask

  // source and reference resistances of the driving circuit, per side
  // The input resistor and every tap are symmetric lines, so at DC each port's own
  // conductance equals its transfer conductance. The source resistance divides the
  // input path, and the reference resistance divides the span that all the taps load
  // (the two sides' currents add to vref times that load, whatever the virtual grounds).
  task automatic take_drive_resistances;
    real source_share, reference_load;

    source_share = 1.0 / (1.0 + r_source_ohm * g_in_sink_s);
    g_in_s = g_in_s * source_share;
    g_in_sink_s = g_in_sink_s * source_share;

    reference_load = TAPS * g_fir_sink_s;
    for (int k = 0; k < TAPS; k++)
      reference_load += g_comp_sink_s[k];
    vref_v = vref_v / (1.0 + r_ref_ohm * reference_load);
  endtask

  // integrator 1: OTA1 and the node VG1
  // i is the transfer current of the input resistor and the FIR taps into VG1.
  task integrator1(input real x, vg, i, output real dx, dvg);
    real into_vg;

    into_vg = i - g_in_sink_s * vg - TAPS * g_fir_sink_s * vg;
    if (ideal) begin
      // held virtual ground: C1 takes all of the VG1 current
      dvg = 0.0;
      dx = into_vg / c1_f;
    end else begin
      // single-pole OTA, x = a1 (vg + vos1) at DC
      dx = 2.0 * PI * gbw1_hz * (vg + vos1_v - x / a1);

      // into_vg = C1 d(x + vg)/dt + cin1 dvg/dt
      dvg = (into_vg - c1_f * dx) / (c1_f + cin1_f);
    end
  endtask

  // circuit: both integrators and the copy of integrator 1 behind R2
  // Every path into a virtual ground is a two-port i = g_transfer * v_source - g_sink * v_vg.
  // i1, i1_late and i2 are the transfer currents of the input resistor and the taps.
  task rates(input real x1, vg1, x1_late, vg1_late, q, vg2, i1, i1_late, i2,
             output real dx1, dvg1, dx1_late, dvg1_late, dq, dvg2);
    real into_vg2;

    integrator1(x1, vg1, i1, dx1, dvg1);
    integrator1(x1_late, vg1_late, i1_late, dx1_late, dvg1_late);

    // currents into VG2: R2 from the delayed x1, then the compensation taps
    into_vg2 = g_r2_s * x1_late - g_r2_sink_s * vg2 + i2;
    for (int k = 0; k < TAPS; k++)
      into_vg2 -= g_comp_sink_s[k] * vg2;

    if (ideal) begin
      // held virtual ground: C2 takes the VG2 current and that of C_ff
      dvg2 = 0.0;
      dq = (into_vg2 + c_ff_f * dx1) / c2_f;
    end else begin
      // single-pole OTA, q = a2 (vg2 + vos2) at DC
      dq = 2.0 * PI * gbw2_hz * (vg2 + vos2_v - q / a2);

      // into_vg2 + C_ff d(x1 - vg2)/dt = C2 d(q + vg2)/dt + cin2 dvg2/dt
      dvg2 = (into_vg2 + c_ff_f * dx1 - c2_f * dq) / (c2_f + c_ff_f + cin2_f);
    end
  endtask

  // clip the OTA outputs, keeping the charge on each virtual-ground node
  task clip_outputs;
    real charge1, charge_late, charge2;

    charge1 = (c1_f + cin1_f) * vg1 + c1_f * x1;
    charge_late = (c1_f + cin1_f) * vg1_late + c1_f * x1_late;
    charge2 = (c2_f + c_ff_f + cin2_f) * vg2 + c2_f * q - c_ff_f * x1;
    if (x1 > swing1_v) x1 = swing1_v;
    if (x1 < -swing1_v) x1 = -swing1_v;
    if (x1_late > swing1_v) x1_late = swing1_v;
    if (x1_late < -swing1_v) x1_late = -swing1_v;
    if (q > swing2_v) q = swing2_v;
    if (q < -swing2_v) q = -swing2_v;
    vg1 = (charge1 - c1_f * x1) / (c1_f + cin1_f);
    vg1_late = (charge_late - c1_f * x1_late) / (c1_f + cin1_f);
    vg2 = (charge2 - c2_f * q + c_ff_f * x1) / (c2_f + c_ff_f + cin2_f);
  endtask

  // probe the circuit for its state matrix and source vectors
  task automatic linearise;
    real z [0:STATES-1];
    real r [0:STATES-1];

    // offsets: every state and source at zero
    rates(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
          offset_rate[0], offset_rate[1], offset_rate[2], offset_rate[3], offset_rate[4], offset_rate[5]);

    // one state at a time
    for (int column = 0; column < STATES; column++) begin
      for (int row = 0; row < STATES; row++)
        z[row] = (row == column) ? 1.0 : 0.0;
      rates(z[0], z[1], z[2], z[3], z[4], z[5], 0.0, 0.0, 0.0, r[0], r[1], r[2], r[3], r[4], r[5]);
      for (int row = 0; row < STATES; row++)
        jacobian[STATES * row + column] = r[row] - offset_rate[row];
    end

    // one source at a time
    rates(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, r[0], r[1], r[2], r[3], r[4], r[5]);
    for (int row = 0; row < STATES; row++)
      i1_rate[row] = r[row] - offset_rate[row];
    rates(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0, r[0], r[1], r[2], r[3], r[4], r[5]);
    for (int row = 0; row < STATES; row++)
      late_rate[row] = r[row] - offset_rate[row];
    rates(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, r[0], r[1], r[2], r[3], r[4], r[5]);
    for (int row = 0; row < STATES; row++)
      i2_rate[row] = r[row] - offset_rate[row];
  endtask

  // discretise one segment length exactly
  // The augmented matrix [[A h, S h, B h], [0, W h, 0], [0, 0, 0]] carries the states, the
  // sine oscillator (sin, cos of the input phase) and the four sources held over a segment
  // (constant 1, i1, i1_late, i2). Its exponential by scaling and squaring gives the step.
  // A held step freezes the copy of integrator 1, which is still in reset.
  task automatic discretise(input real h, input bit held, input int kind);
    localparam int SIZE = STATES + 6;
    localparam int SINE = STATES;
    localparam int HELD = STATES + 2;
    real m [0:SIZE*SIZE-1];
    real e [0:SIZE*SIZE-1];
    real term [0:SIZE*SIZE-1];
    real product [0:SIZE*SIZE-1];
    real omega, norm, row_sum, factor;
    int squarings, base;

    // the input sine drives i1 directly and i1_late r2_delay_s later
    omega = 2.0 * PI * frequency_hz;
    for (int i = 0; i < SIZE * SIZE; i++)
      m[i] = 0.0;
    for (int row = 0; row < STATES; row++) begin
      for (int column = 0; column < STATES; column++)
        m[SIZE * row + column] = jacobian[STATES * row + column] * h;
      m[SIZE * row + SINE] = g_in_s * amplitude_v
                             * (i1_rate[row] + $cos(omega * r2_delay_s) * late_rate[row]) * h;
      m[SIZE * row + SINE + 1] = -g_in_s * amplitude_v * $sin(omega * r2_delay_s) * late_rate[row] * h;
      m[SIZE * row + HELD] = offset_rate[row] * h;
      m[SIZE * row + HELD + 1] = i1_rate[row] * h;
      m[SIZE * row + HELD + 2] = late_rate[row] * h;
      m[SIZE * row + HELD + 3] = i2_rate[row] * h;
    end
    m[SIZE * SINE + SINE + 1] = omega * h;
    m[SIZE * (SINE + 1) + SINE] = -omega * h;
    if (held)
      for (int column = 0; column < SIZE; column++) begin
        m[SIZE * 2 + column] = 0.0;
        m[SIZE * 3 + column] = 0.0;
      end

    // scale the state and oscillator blocks under half the unit norm
    // The source columns are in amperes and do not bound the series.
    norm = omega * h;
    for (int row = 0; row < STATES; row++) begin
      row_sum = 0.0;
      for (int column = 0; column < STATES; column++)
        row_sum += (m[SIZE * row + column] < 0.0) ? -m[SIZE * row + column] : m[SIZE * row + column];
      if (row_sum > norm) norm = row_sum;
    end
    squarings = 0;
    factor = 1.0;
    while (norm * factor > 0.5) begin
      factor = factor / 2.0;
      squarings++;
    end
    for (int i = 0; i < SIZE * SIZE; i++)
      m[i] = m[i] * factor;

    // sum the Taylor series
    for (int i = 0; i < SIZE * SIZE; i++) begin
      e[i] = (i % (SIZE + 1) == 0) ? 1.0 : 0.0;
      term[i] = e[i];
    end
    for (int n = 1; n <= TAYLOR_TERMS; n++) begin
      for (int row = 0; row < SIZE; row++)
        for (int column = 0; column < SIZE; column++) begin
          product[SIZE * row + column] = 0.0;
          for (int i = 0; i < SIZE; i++)
            product[SIZE * row + column] += term[SIZE * row + i] * m[SIZE * i + column];
        end
      for (int i = 0; i < SIZE * SIZE; i++) begin
        term[i] = product[i] / n;
        e[i] += term[i];
      end
    end

    // square back
    for (int s = 0; s < squarings; s++) begin
      for (int row = 0; row < SIZE; row++)
        for (int column = 0; column < SIZE; column++) begin
          product[SIZE * row + column] = 0.0;
          for (int i = 0; i < SIZE; i++)
            product[SIZE * row + column] += e[SIZE * row + i] * e[SIZE * i + column];
        end
      for (int i = 0; i < SIZE * SIZE; i++)
        e[i] = product[i];
    end

    // keep phi, the weights of the sine's phase and of each held source
    for (int row = 0; row < STATES; row++) begin
      for (int column = 0; column < STATES; column++)
        phi[STATES * STATES * kind + STATES * row + column] = e[SIZE * row + column];
      base = STATES * kind + row;
      sin_weight[base] = e[SIZE * row + SINE];
      cos_weight[base] = e[SIZE * row + SINE + 1];
      offset_weight[base] = e[SIZE * row + HELD];
      i1_weight[base] = e[SIZE * row + HELD + 1];
      late_weight[base] = e[SIZE * row + HELD + 2];
      i2_weight[base] = e[SIZE * row + HELD + 3];
    end
    for (int i = 0; i < 4; i++)
      rotation[4 * kind + i] = e[SIZE * (SINE + i / 2) + SINE + i % 2];
  endtask

  // cycle offset of a path's switch state, or of a noise step, at time t of a period
  function automatic int switch_offset(input real t, input real delay);
    return $rtoi($floor((t - t_dac_s - delay) / period_s));
  endfunction

  function automatic int noise_step_offset(input real t);
    return $rtoi($floor(t / period_s * NOISE_STEPS));
  endfunction

  // find or make the exact step of a segment length
  task automatic find_kind(input real length, input bit held, output int kind);
    real gap;

    kind = -1;
    for (int k = 0; k < kinds; k++) begin
      gap = kind_length[k] - length;
      if (kind_held[k] == held && gap < 1.0e-3 * MERGE * period_s && gap > -1.0e-3 * MERGE * period_s)
        kind = k;
    end
    if (kind < 0) begin
      kind_length[kinds] = length;
      kind_held[kinds] = held;
      discretise(length, held, kinds);
      kind = kinds;
      kinds++;
    end
  endtask

  // split one period at the sub-steps and wherever a source changes
  // Between these edges every source is held and the sine is carried by its own oscillator,
  // so each step is exact and the sub-steps only set how often the OTA outputs are clipped.
  task automatic plan_segments;
    real edges [];
    real gap, swap, step, noise_step, tolerance, mid;
    int count, kind;

    step = period_s / substeps;
    noise_step = period_s / NOISE_STEPS;
    tolerance = MERGE * period_s;
    edges = new[substeps + 2 * NOISE_STEPS + TAPS + 3];
    count = 0;
    for (int k = 0; k < substeps; k++) begin
      edges[count] = k * step;
      count++;
    end

    // noise steps, here and behind R2
    for (int k = 0; k < NOISE_STEPS; k++) begin
      edges[count] = k * noise_step;
      edges[count + 1] = k * noise_step + r2_delay_s;
      count += 2;
    end

    // comparator sampling and the tap edges at each virtual ground, the FIR ones also behind R2
    edges[count] = t_sample_s;
    edges[count + 1] = t_dac_s + fir_delay_s;
    edges[count + 2] = t_dac_s + fir_delay_s + r2_delay_s;
    count += 3;
    for (int k = 0; k < TAPS; k++) begin
      edges[count] = t_dac_s + comp_delay_tap_s[k];
      count++;
    end
    for (int k = 0; k < count; k++)
      edges[k] = edges[k] - period_s * $floor(edges[k] / period_s);

    // sort and merge
    for (int i = 1; i < count; i++)
      for (int j = i; j > 0 && edges[j] < edges[j - 1]; j--) begin
        swap = edges[j];
        edges[j] = edges[j - 1];
        edges[j - 1] = swap;
      end
    segments = 0;
    for (int i = 0; i < count; i++)
      if ((segments == 0 || edges[i] - segment_start[segments - 1] > tolerance)
          && period_s - edges[i] > tolerance) begin
        segment_start[segments] = edges[i];
        segments++;
      end

    // tables per segment, one exact step per distinct length
    kinds = 0;
    sample_segment = -1;
    for (int j = 0; j < segments; j++) begin
      segment_end[j] = (j + 1 < segments) ? segment_start[j + 1] : period_s;
      mid = (segment_start[j] + segment_end[j]) / 2.0;
      fir_offset[j] = switch_offset(mid, fir_delay_s);
      fir_late_offset[j] = switch_offset(mid, fir_delay_s + r2_delay_s);
      for (int k = 0; k < TAPS; k++)
        comp_offset[TAPS * j + k] = switch_offset(mid, comp_delay_tap_s[k]);
      noise_offset[j] = noise_step_offset(mid);
      noise_late_offset[j] = noise_step_offset(mid - r2_delay_s);
      gap = segment_start[j] - t_sample_s;
      if (gap < tolerance && gap > -tolerance)
        sample_segment = j;
      find_kind(segment_end[j] - segment_start[j], 0, kind);
      segment_kind[j] = kind;
    end
    if (sample_segment < 0)
      $fatal(1, "ERROR: no segment starts at the sampling instant");

    // mark where tap edges arrive: bit 0 FIR, bit 1 FIR behind R2, bit k + 2 compensation tap k
    for (int j = 0; j < segments; j++) begin
      segment_switches[j][0] = (j == 0) ? (fir_offset[0] != fir_offset[segments - 1] + 1)
                                        : (fir_offset[j] != fir_offset[j - 1]);
      segment_switches[j][1] = (j == 0) ? (fir_late_offset[0] != fir_late_offset[segments - 1] + 1)
                                        : (fir_late_offset[j] != fir_late_offset[j - 1]);
      for (int k = 0; k < TAPS; k++)
        segment_switches[j][k + 2] = (j == 0)
            ? (comp_offset[k] != comp_offset[TAPS * (segments - 1) + k] + 1)
            : (comp_offset[TAPS * j + k] != comp_offset[TAPS * (j - 1) + k]);
    end

    // steps for the copy behind R2 while it stays in reset, r2_delay_s after release
    held_cycles = $rtoi($floor(r2_delay_s / period_s)) + 1;
    for (int j = 0; j < segments; j++) begin
      held_kind[j] = -1;
      if (held_cycles > 1 || segment_end[j] <= r2_delay_s + tolerance) begin
        find_kind(segment_end[j] - segment_start[j], 1, kind);
        held_kind[j] = kind;
      end
    end
  endtask

  // seed the noise: splitmix64 into xorshift64*
  task automatic seed_noise(input longint unsigned value);
    longint unsigned mixed;
    int size;

    mixed = value + 64'h9E3779B97F4A7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    if (mixed == 0)
      mixed = 64'h2545F4914F6CDD1D;
    noise_state = mixed;
    noise_has_spare = 0;

    // Steps before release wrap into entries not yet drawn, which hold zero.
    size = 16;
    while (size < 4 * (NOISE_STEPS * held_cycles + 2))
      size = 2 * size;
    noise_record = new[size];
    for (int i = 0; i < size; i++)
      noise_record[i] = 0.0;
    noise_mask = size - 1;
    noise_drawn = -1;
  endtask

  function real uniform();
    longint unsigned word;
    real top;

    noise_state = noise_state ^ (noise_state >> 12);
    noise_state = noise_state ^ (noise_state << 25);
    noise_state = noise_state ^ (noise_state >> 27);
    word = noise_state * 64'h2545F4914F6CDD1D;
    top = word >> 11;
    return (top + 0.5) / 9007199254740992.0;
  endfunction

  // draw a unit Gaussian by Box-Muller
  function real gaussian();
    real radius, angle;

    if (noise_has_spare) begin
      noise_has_spare = 0;
      return noise_spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    noise_spare = radius * $sin(angle);
    noise_has_spare = 1;
    return radius * $cos(angle);
  endfunction

  // switch state of a path in cycle n: -1 until the first edge after release arrives
  function int switch_cycle(input int n, input int offset);
    switch_cycle = n + offset;
    if (switch_cycle < -1)
      switch_cycle = -1;
    if (switch_cycle >= decided)
      $fatal(1, "ERROR: bit %0d is used before it is decided", switch_cycle);
  endfunction

  // set the tap sources that change and the tap transfer currents
  // Tap k shows v[m - k] in switch state m. v = 1 puts VREFN on the P side of the FIR taps
  // and of compensation tap 0, and VREFP on that of compensation taps 1 to 3.
  task switch_taps(input int n, input int j, input bit [TAPS+1:0] paths);
    int m;

    if (paths[0]) begin
      m = switch_cycle(n, fir_offset[j]);
      for (int k = 0; k < TAPS; k++)
        fir_source[k] = -vref_v * feedback[m - k + 4];
      fir_current = g_fir_s * (fir_source[0] + fir_source[1] + fir_source[2] + fir_source[3]);
    end
    if (paths[1]) begin
      m = switch_cycle(n, fir_late_offset[j]);
      for (int k = 0; k < TAPS; k++)
        fir_late_source[k] = -vref_v * feedback[m - k + 4];
      fir_late_current = g_fir_s * (fir_late_source[0] + fir_late_source[1]
                                    + fir_late_source[2] + fir_late_source[3]);
    end
    if (paths[2])
      comp_source[0] = -vref_v * feedback[switch_cycle(n, comp_offset[TAPS * j]) + 4];
    if (paths[3])
      comp_source[1] = vref_v * feedback[switch_cycle(n, comp_offset[TAPS * j + 1]) + 3];
    if (paths[4])
      comp_source[2] = vref_v * feedback[switch_cycle(n, comp_offset[TAPS * j + 2]) + 2];
    if (paths[5])
      comp_source[3] = vref_v * feedback[switch_cycle(n, comp_offset[TAPS * j + 3]) + 1];
    comp_current = g_comp_s[0] * comp_source[0] + g_comp_s[1] * comp_source[1]
                   + g_comp_s[2] * comp_source[2] + g_comp_s[3] * comp_source[3];
  endtask

  // quantise q: one comparator at zero, or the upper one at +threshold_v and the lower one at -threshold_v
  // The upper decision wins when offsets cross the two thresholds over.
  function automatic int quantise(input real sample);
    if (levels == 2)
      return (sample + comp_vos_v >= 0.0) ? 1 : -1;
    if (sample + comp_vos_v >= threshold_v)
      return 1;
    return (sample + lower_vos_v >= -threshold_v) ? 0 : -1;
  endfunction

  // decide v[n]: comparators at CK, retimed on CKD
  task decide(input int n);
    int code, word, level;

    if (open_loop) begin
      code = $fscanf(drive_file, "%d", word);
      if (code != 1 || (levels == 2 && word != 0 && word != 1) || (levels == 3 && (word < -1 || word > 1)))
        $fatal(1, "ERROR: %s holds no level %0d", drive_path, n);
      level = (levels == 2) ? 2 * word - 1 : word;
    end else if (n == 0) begin
      // the first CKD edge retimes the decision made on the reset state
      level = quantise(0.0);
    end else if (late) begin
      level = $rtoi(feedback[n + 3]);
    end else begin
      level = quantise(q);
    end
    feedback[n + 4] = level;
    decided = n + 1;
    bs = (level > 0);
    bz = (level == 0);
    if (levels == 2)
      $fwrite(bit_file, "%0d\n", bs);
    else
      $fwrite(bit_file, "%0d %0d\n", bs, bz);
  endtask

  // step one segment of cycle n
  task advance(input int n, input int j);
    real i1, i1_late, z0, z1, z2, z3, z4, z5;
    int step, kind, base, row, turn;

    if (n == 0 && j == 0)
      switch_taps(n, j, '1);
    else if (segment_switches[j] != 0)
      switch_taps(n, j, segment_switches[j]);

    // noise held over each noise step, and the same record behind R2
    // The noise step is a fixed eighth of a period, so a seed gives the same record at any N.
    step = NOISE_STEPS * n + noise_offset[j];
    while (noise_sigma > 0.0 && noise_drawn < step) begin
      noise_drawn++;
      noise_record[noise_drawn & noise_mask] = noise_sigma * gaussian();
    end

    // held transfer currents of the input resistor and the FIR taps, the sine apart
    i1 = g_in_s * (dc_v + noise_record[step & noise_mask]) + fir_current;
    i1_late = g_in_s * (dc_v + noise_record[(NOISE_STEPS * n + noise_late_offset[j]) & noise_mask])
              + fir_late_current;

    // advance the states: integrator 1 and its copy alone, then integrator 2
    z0 = x1;
    z1 = vg1;
    z2 = x1_late;
    z3 = vg1_late;
    z4 = q;
    z5 = vg2;
    kind = segment_kind[j];
    if (n < held_cycles && n * period_s + segment_end[j] <= r2_delay_s + MERGE * period_s)
      kind = held_kind[j];
    base = STATES * STATES * kind;
    row = STATES * kind;
    x1 = phi[base] * z0 + phi[base + 1] * z1 + sin_weight[row] * sine + cos_weight[row] * cosine
         + i1_weight[row] * i1 + offset_weight[row];
    x1_late = phi[base + 14] * z2 + phi[base + 15] * z3
              + sin_weight[row + 2] * sine + cos_weight[row + 2] * cosine
              + late_weight[row + 2] * i1_late + offset_weight[row + 2];
    q = phi[base + 24] * z0 + phi[base + 25] * z1 + phi[base + 26] * z2 + phi[base + 27] * z3
        + phi[base + 28] * z4 + phi[base + 29] * z5
        + sin_weight[row + 4] * sine + cos_weight[row + 4] * cosine
        + i1_weight[row + 4] * i1 + late_weight[row + 4] * i1_late
        + i2_weight[row + 4] * comp_current + offset_weight[row + 4];
    if (!ideal) begin
      vg1 = phi[base + 6] * z0 + phi[base + 7] * z1
            + sin_weight[row + 1] * sine + cos_weight[row + 1] * cosine
            + i1_weight[row + 1] * i1 + offset_weight[row + 1];
      vg1_late = phi[base + 20] * z2 + phi[base + 21] * z3
                 + sin_weight[row + 3] * sine + cos_weight[row + 3] * cosine
                 + late_weight[row + 3] * i1_late + offset_weight[row + 3];
      vg2 = phi[base + 30] * z0 + phi[base + 31] * z1 + phi[base + 32] * z2 + phi[base + 33] * z3
            + phi[base + 34] * z4 + phi[base + 35] * z5
            + sin_weight[row + 5] * sine + cos_weight[row + 5] * cosine
            + i1_weight[row + 5] * i1 + late_weight[row + 5] * i1_late
            + i2_weight[row + 5] * comp_current + offset_weight[row + 5];
      if (x1 > swing1_v || x1 < -swing1_v || x1_late > swing1_v || x1_late < -swing1_v
          || q > swing2_v || q < -swing2_v)
        clip_outputs();
    end

    // turn the input phase
    if (amplitude_v != 0.0) begin
      turn = 4 * kind;
      z0 = sine;
      sine = rotation[turn] * z0 + rotation[turn + 1] * cosine;
      cosine = rotation[turn + 2] * z0 + rotation[turn + 3] * cosine;
    end
  endtask

  // read the run options
  task automatic take_options;
    int value;

    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "ERROR: +params=<file> is missing");
    if (!$value$plusargs("bits=%s", bit_path))
      $fatal(1, "ERROR: +bits=<file> is missing");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
      $fatal(1, "ERROR: +cycles=<count> is missing or not positive");
    if (!$value$plusargs("substeps=%d", substeps))
      substeps = 8;
    if (substeps < 1 || substeps > MOST_SUBSTEPS)
      $fatal(1, "ERROR: +substeps must lie between 1 and %0d", MOST_SUBSTEPS);
    if (!$value$plusargs("dc=%f", dc_v))
      dc_v = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude_v))
      amplitude_v = 0.0;
    if (!$value$plusargs("frequency=%f", frequency_hz))
      frequency_hz = 0.0;
    if (!$value$plusargs("phase=%f", phase_rad))
      phase_rad = 0.0;
    if (amplitude_v != 0.0 && frequency_hz <= 0.0)
      $fatal(1, "ERROR: a sine input needs +frequency=<Hz>");
    if (!$value$plusargs("levels=%d", levels))
      levels = 2;
    if (levels != 2 && levels != 3)
      $fatal(1, "ERROR: +levels must be 2 or 3");
    if (!$value$plusargs("threshold=%f", threshold_v))
      threshold_v = 0.0;
    if (!$value$plusargs("lower_offset=%f", lower_vos_v))
      lower_vos_v = 0.0;
    if (levels == 3 && !(threshold_v > 0.0))
      $fatal(1, "ERROR: three levels need +threshold=<V> above zero");
    if (levels == 2 && (threshold_v != 0.0 || lower_vos_v != 0.0))
      $fatal(1, "ERROR: +threshold and +lower_offset belong to three levels");
    if (!$value$plusargs("seed=%d", value))
      value = 1;
    seed = value;
    ideal = $test$plusargs("ideal");
    open_loop = $value$plusargs("drive=%s", drive_path);
    if (!$value$plusargs("q=%s", q_path))
      q_path = "";
  endtask

  initial begin
    take_options();
    read_parameter_file(parameter_path);
    take_parameters();

    // ideal loop: infinite gain and bandwidth, no offsets, clipping or noise
    if (ideal) begin
      vos1_v = 0.0;
      vos2_v = 0.0;
      comp_vos_v = 0.0;
      lower_vos_v = 0.0;
      noise_v2_hz = 0.0;
    end
    late = (t_sample_s + comp_delay_s > t_retime_s);

    linearise();
    plan_segments();
    seed_noise(seed);
    noise_sigma = $sqrt(noise_v2_hz / (2.0 * period_s / NOISE_STEPS));

    // before release the sequencer holds v0 at 1 and the delay line at 0, 1, 0
    feedback = new[cycles + 4];
    feedback[0] = -1.0;
    feedback[1] = 1.0;
    feedback[2] = -1.0;
    feedback[3] = 1.0;
    decided = 0;

    bit_file = $fopen(bit_path, "w");
    if (bit_file == 0)
      $fatal(1, "ERROR: bit file %s cannot be written", bit_path);
    if (open_loop) begin
      drive_file = $fopen(drive_path, "r");
      if (drive_file == 0)
        $fatal(1, "ERROR: drive file %s cannot be opened", drive_path);
    end
    q_file = 0;
    if (q_path != "") begin
      q_file = $fopen(q_path, "w");
      if (q_file == 0)
        $fatal(1, "ERROR: q file %s cannot be written", q_path);
    end

    $display("orpine_model: %0d cycles, %0d segments a period in %0d kinds", cycles, segments, kinds);
    if (ideal)
      $display("orpine_model: ideal loop");
    if (levels == 3)
      $display("orpine_model: three levels, thresholds at +-%.6f V", threshold_v);
    if (open_loop)
      $display("orpine_model: bits driven from %s", drive_path);

    // release at t = 0 from zero states
    x1 = 0.0;
    vg1 = 0.0;
    x1_late = 0.0;
    vg1_late = 0.0;
    q = 0.0;
    vg2 = 0.0;
    bs = 1'b1;
    bz = 1'b0;

    // Attached to the sequencer, release is the rise of rls just after a clk edge, and each
    // later cycle starts at a clk edge. The cycle's bit is driven on bs when it is decided.
    if (ATTACHED)
      @(posedge rls);
    for (int n = 0; n < cycles; n++) begin
      if (ATTACHED && n > 0)
        @(posedge clk);
      // set the input phase afresh each cycle so the rotation does not drift
      sine = $sin(2.0 * PI * frequency_hz * n * period_s + phase_rad);
      cosine = $cos(2.0 * PI * frequency_hz * n * period_s + phase_rad);
      if (late || open_loop)
        decide(n);
      for (int j = 0; j < segments; j++) begin
        if (j == sample_segment) begin
          if (!late && !open_loop)
            decide(n);
          if (q_file != 0)
            $fwrite(q_file, "%0d %.12e\n", n, q);
        end
        advance(n, j);
      end
      if (q != q || x1 != x1 || x1_late != x1_late)
        $fatal(1, "ERROR: the states are not finite in cycle %0d", n);
    end

    $fclose(bit_file);
    if (q_file != 0)
      $fclose(q_file);
    if (open_loop)
      $fclose(drive_file);
    $display("orpine_model: done");
    if (!ATTACHED)
      $finish;
  end

endmodule
