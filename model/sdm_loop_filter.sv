package sdm_loop_filter;

  import sdm_linear::*;
  import sdm_parameters::*;

  localparam real PI = 3.14159265358979323846;
  localparam int SUBSTEPS = 64;
  localparam int TABLE = 64;
  localparam real STEP = 1.0 / SUBSTEPS;

  localparam int LAG_IN1 = 0;
  localparam int LAG_DAC1 = 1;
  localparam int Q1 = 2;
  localparam int O1 = 3;
  localparam int LAG_IN2 = 4;
  localparam int LAG_DAC2 = 5;
  localparam int LAG_K0 = 6;
  localparam int Q2 = 7;
  localparam int O2 = 8;
  localparam int STATES = 9;

  localparam int U = 0;
  localparam int N2 = 1;
  localparam int V = 2;
  localparam int L1 = 3;
  localparam int L2 = 4;
  localparam int INPUTS = 5;

  localparam int FREE = 0;
  localparam int CLAMPED = 1;
  localparam int REGIMES = 4;

  // a linear combination of the states, then the inputs
  typedef real signal_t [STATES + INPUTS];

  class loop_filter;
    model_parameters parameters;

    // time in clock periods, RC at the code in use
    real rc_in1, rc_dac1, rc_in2, rc_dac2, k0;
    real lag_in1, lag_dac1, lag_in2, lag_dac2, lag_k0;
    real gain1, gain2, bandwidth1, bandwidth2, limit1, limit2;

    bit present[STATES];
    int position[STATES];
    int size;

    real a[STATES][STATES];
    real b[STATES][INPUTS];
    real kick[STATES];

    real phi[REGIMES][STATES][STATES];
    real gamma[REGIMES][STATES][INPUTS];
    real step_table[REGIMES][TABLE + 1][STATES];
    real step_slope[REGIMES][TABLE + 1][STATES];
    real kick_table[REGIMES][TABLE + 1][STATES];
    real kick_slope[REGIMES][TABLE + 1][STATES];

    real x[STATES];
    int regime1, regime2;
    real clamp1, clamp2;

    function new(model_parameters loaded);
      parameters = loaded;
      foreach (x[i]) x[i] = 0.0;
      regime1 = FREE;
      regime2 = FREE;
      clamp1 = 0.0;
      clamp2 = 0.0;
    endfunction

    // C_k is not trimmed, so k0 follows C2's bank
    function void set_code(int code);
      real ratio1 = parameters.get(model_parameters::bank_name(1, code));
      real ratio2 = parameters.get(model_parameters::bank_name(2, code));
      real saved[STATES];
      bit was_present[STATES];
      int old_position[STATES];

      rc_in1 = parameters.get("rcfs_in1") * ratio1;
      rc_dac1 = parameters.get("rcfs_dac1") * ratio1;
      rc_in2 = parameters.get("rcfs_in2") * ratio2;
      rc_dac2 = parameters.get("rcfs_dac2") * ratio2;
      k0 = parameters.get("ck_over_c2") / ratio2;

      lag_in1 = parameters.get("lag_in1_ns") * 1e-3;
      lag_dac1 = parameters.get("lag_dac1_ns") * 1e-3;
      lag_in2 = parameters.get("lag_in2_ns") * 1e-3;
      lag_dac2 = parameters.get("lag_dac2_ns") * 1e-3;
      lag_k0 = parameters.get("lag_k0_ns") * 1e-3;

      gain1 = 10.0 ** (parameters.get("ota1_gain_db") / 20.0);
      gain2 = 10.0 ** (parameters.get("ota2_gain_db") / 20.0);
      bandwidth1 = 2.0 * PI * parameters.get("ota1_ugf_mhz");
      bandwidth2 = 2.0 * PI * parameters.get("ota2_ugf_mhz");
      limit1 = parameters.get("ota1_limit_v");
      limit2 = parameters.get("ota2_limit_v");

      // keep the state across a change of code
      for (int s = 0; s < STATES; s++) begin
        was_present[s] = present[s];
        old_position[s] = position[s];
      end
      for (int s = 0; s < STATES; s++) saved[s] = was_present[s] ? x[old_position[s]] : 0.0;

      present[LAG_IN1] = lag_in1 > 0.0;
      present[LAG_DAC1] = lag_dac1 > 0.0;
      present[Q1] = 1'b1;
      present[O1] = bandwidth1 != INFINITY;
      present[LAG_IN2] = lag_in2 > 0.0;
      present[LAG_DAC2] = lag_dac2 > 0.0;
      present[LAG_K0] = lag_k0 > 0.0;
      present[Q2] = 1'b1;
      present[O2] = bandwidth2 != INFINITY;
      size = 0;
      for (int s = 0; s < STATES; s++) begin
        position[s] = size;
        if (present[s]) size++;
      end
      foreach (x[i]) x[i] = 0.0;
      for (int s = 0; s < STATES; s++) if (present[s]) x[position[s]] = saved[s];

      for (int r = 0; r < REGIMES; r++) begin
        assemble(r % 2, r / 2);
        discretize(r);
      end
    endfunction

    function signal_t term(int index);
      signal_t result;
      foreach (result[i]) result[i] = (i == index) ? 1.0 : 0.0;
      return result;
    endfunction

    function signal_t combine(signal_t first, real first_gain, signal_t second, real second_gain);
      signal_t result;
      foreach (result[i]) result[i] = first_gain * first[i] + second_gain * second[i];
      return result;
    endfunction

    function void derive(int state, signal_t source, real gain);
      for (int s = 0; s < STATES; s++) a[state][s] += gain * source[s];
      for (int i = 0; i < INPUTS; i++) b[state][i] += gain * source[STATES + i];
    endfunction

    function signal_t lagged(int state, signal_t source, real lag);
      if (lag <= 0.0) return source;
      derive(state, source, 1.0 / lag);
      derive(state, term(state), -1.0 / lag);
      return term(state);
    endfunction

    static function real closed_gain(real gain);
      return gain == INFINITY ? 1.0 : gain / (1.0 + gain);
    endfunction

    // what each OTA drives: its own pole, the capacitor voltage through a finite gain, or its limit
    function signal_t output_signal(int integrator, int regime);
      int q = integrator == 1 ? Q1 : Q2;
      int o = integrator == 1 ? O1 : O2;
      real gain = integrator == 1 ? gain1 : gain2;
      if (regime == CLAMPED) return term(STATES + (integrator == 1 ? L1 : L2));
      if (present[o]) return term(o);
      return combine(term(q), closed_gain(gain), term(q), 0.0);
    endfunction

    function void assemble(int regime_1, int regime_2);
      signal_t dac = term(STATES + V);
      signal_t out1 = output_signal(1, regime_1);
      signal_t out2 = output_signal(2, regime_2);
      signal_t in1, dac1, in2, dac2, summing1, summing2;

      foreach (a[i, j]) a[i][j] = 0.0;
      foreach (b[i, j]) b[i][j] = 0.0;
      foreach (kick[i]) kick[i] = 0.0;

      // path lags
      in1 = lagged(LAG_IN1, term(STATES + U), lag_in1);
      dac1 = lagged(LAG_DAC1, dac, lag_dac1);
      in2 = lagged(LAG_IN2, combine(out1, 1.0, term(STATES + N2), 1.0), lag_in2);
      dac2 = lagged(LAG_DAC2, dac, lag_dac2);

      // summing nodes: capacitor voltage less output
      summing1 = combine(term(Q1), 1.0, out1, -1.0);
      summing2 = combine(term(Q2), 1.0, out2, -1.0);

      // integrator 1
      derive(Q1, in1, 1.0 / rc_in1);
      derive(Q1, dac1, -1.0 / rc_dac1);
      derive(Q1, summing1, -(1.0 / rc_in1 + 1.0 / rc_dac1));
      if (present[O1] && regime_1 == FREE) begin
        derive(O1, summing1, bandwidth1);
        derive(O1, term(O1), -bandwidth1 / gain1);
      end

      // integrator 2
      derive(Q2, in2, 1.0 / rc_in2);
      derive(Q2, dac2, -1.0 / rc_dac2);
      derive(Q2, summing2, -(1.0 / rc_in2 + 1.0 / rc_dac2));
      if (present[O2] && regime_2 == FREE) begin
        derive(O2, summing2, bandwidth2);
        derive(O2, term(O2), -bandwidth2 / gain2);
      end

      // k0 branch: C_k charge into C2, spread by its lag or applied at the edge
      if (present[LAG_K0]) begin
        void'(lagged(LAG_K0, dac, lag_k0));
        derive(Q2, combine(dac, 1.0, term(LAG_K0), -1.0), -k0 / lag_k0);
      end else begin
        kick[Q2] = -k0;
      end
    endfunction

    function void discretize(int r);
      matrix_t augmented = zero_matrix();
      matrix_t whole, fine;
      real step_next[STATES], kick_next[STATES];

      for (int s = 0; s < STATES; s++) if (present[s]) begin
        for (int t = 0; t < STATES; t++) if (present[t]) augmented[position[s]][position[t]] = a[s][t];
        for (int i = 0; i < INPUTS; i++) augmented[position[s]][size + i] = b[s][i];
      end

      whole = exponential(scaled(augmented, STEP), size + INPUTS);
      fine = exponential(scaled(augmented, STEP / TABLE), size + INPUTS);
      for (int i = 0; i < size; i++) begin
        for (int j = 0; j < size; j++) phi[r][i][j] = whole[i][j];
        for (int j = 0; j < INPUTS; j++) gamma[r][i][j] = whole[i][size + j];
      end

      // step and impulse responses of the DAC over one sub-step, for edges between its ends
      for (int i = 0; i < size; i++) begin
        step_table[r][0][i] = 0.0;
        step_slope[r][0][i] = augmented[i][size + V];
        kick_table[r][0][i] = 0.0;
      end
      for (int s = 0; s < STATES; s++) if (present[s]) kick_table[r][0][position[s]] = kick[s];
      for (int j = 0; j <= TABLE; j++) begin
        for (int i = 0; i < size; i++) begin
          kick_slope[r][j][i] = 0.0;
          for (int k = 0; k < size; k++) kick_slope[r][j][i] += augmented[i][k] * kick_table[r][j][k];
        end
        if (j == TABLE) break;
        for (int i = 0; i < size; i++) begin
          step_next[i] = fine[i][size + V];
          kick_next[i] = 0.0;
          for (int k = 0; k < size; k++) begin
            step_next[i] += fine[i][k] * step_table[r][j][k];
            kick_next[i] += fine[i][k] * kick_table[r][j][k];
          end
        end
        for (int i = 0; i < size; i++) begin
          step_table[r][j + 1][i] = step_next[i];
          kick_table[r][j + 1][i] = kick_next[i];
          step_slope[r][j + 1][i] = 0.0;
          for (int k = 0; k < size; k++) step_slope[r][j + 1][i] += fine[i][k] * step_slope[r][j][k];
        end
      end
    endfunction

    static function matrix_t scaled(matrix_t m, real factor);
      matrix_t result;
      foreach (m[i, j]) result[i][j] = m[i][j] * factor;
      return result;
    endfunction

    // cubic Hermite between table points, from value and slope at each
    static function real hermite(real value0, real slope0, real value1, real slope1, real t, real spacing);
      real t2 = t * t;
      real t3 = t2 * t;
      return (2.0 * t3 - 3.0 * t2 + 1.0) * value0 + (t3 - 2.0 * t2 + t) * spacing * slope0
           + (-2.0 * t3 + 3.0 * t2) * value1 + (t3 - t2) * spacing * slope1;
    endfunction

    function real output_value(int integrator);
      int regime = integrator == 1 ? regime1 : regime2;
      int q = integrator == 1 ? Q1 : Q2;
      int o = integrator == 1 ? O1 : O2;
      if (regime == CLAMPED) return integrator == 1 ? clamp1 : clamp2;
      if (present[o]) return x[position[o]];
      return closed_gain(integrator == 1 ? gain1 : gain2) * x[position[q]];
    endfunction

    // one sub-step with the DAC at dac_end, or at dac_start until an edge at the given fraction
    function void advance(real u, real noise2, real dac_start, real dac_end, real edge_fraction);
      int r = regime1 + 2 * regime2;
      real inputs[INPUTS];
      real next[STATES];

      inputs[U] = u;
      inputs[N2] = noise2;
      inputs[V] = dac_end;
      inputs[L1] = clamp1;
      inputs[L2] = clamp2;
      for (int i = 0; i < size; i++) begin
        next[i] = 0.0;
        for (int j = 0; j < size; j++) next[i] += phi[r][i][j] * x[j];
        for (int j = 0; j < INPUTS; j++) next[i] += gamma[r][i][j] * inputs[j];
      end

      if (edge_fraction >= 0.0) begin
        real change = dac_end - dac_start;
        real place = (1.0 - edge_fraction) * TABLE;
        int j = place >= TABLE ? TABLE - 1 : int'($floor(place));
        real t = place - j;
        for (int i = 0; i < size; i++) begin
          real step_rest = hermite(step_table[r][j][i], step_slope[r][j][i], step_table[r][j + 1][i],
                                   step_slope[r][j + 1][i], t, STEP / TABLE);
          real kick_rest = hermite(kick_table[r][j][i], kick_slope[r][j][i], kick_table[r][j + 1][i],
                                   kick_slope[r][j + 1][i], t, STEP / TABLE);
          next[i] += -change * (step_table[r][TABLE][i] - step_rest) + change * kick_rest;
        end
      end

      for (int i = 0; i < size; i++) x[i] = next[i];
      limit(1);
      limit(2);
    endfunction

    // an OTA leaves its limit when it would drive its output back inside
    function void limit(int integrator);
      int q = position[integrator == 1 ? Q1 : Q2];
      int o = integrator == 1 ? O1 : O2;
      bit has_pole = present[o];
      real gain = integrator == 1 ? gain1 : gain2;
      real bandwidth = integrator == 1 ? bandwidth1 : bandwidth2;
      real level = integrator == 1 ? limit1 : limit2;
      int regime = integrator == 1 ? regime1 : regime2;
      real clamp = integrator == 1 ? clamp1 : clamp2;

      if (regime == FREE) begin
        real out = output_value(integrator);
        if (out > level || out < -level) begin
          regime = CLAMPED;
          clamp = out > 0.0 ? level : -level;
          if (has_pole) x[position[o]] = clamp;
        end
      end else begin
        real pull = has_pole ? bandwidth * (x[q] - clamp) - bandwidth / gain * clamp
                             : closed_gain(gain) * x[q] - clamp;
        if ((clamp > 0.0 && pull < 0.0) || (clamp < 0.0 && pull > 0.0)) begin
          regime = FREE;
          clamp = 0.0;
        end
      end

      if (integrator == 1) begin
        regime1 = regime;
        clamp1 = clamp;
      end else begin
        regime2 = regime;
        clamp2 = clamp;
      end
    endfunction
  endclass

endpackage
