module sdm_model (
  input logic clk,
  input real xin,
  input logic [4:0] code,
  output logic bs
);

  import sdm_parameters::*;
  import sdm_loop_filter::*;
  import sdm_comparator::*;
  import sdm_noise::*;

  model_parameters parameters;
  loop_filter loop;
  comparator quantizer;
  noise_source noise1, noise2;

  real rise_delay, fall_delay;
  real xin_before;
  bit started;
  bit decision;
  bit dac_bit;
  int code_in_use;
  longint cycles;
  real x1_peak, x2_peak;
  longint clamped_substeps;

  initial begin
    automatic string file;
    automatic longint unsigned seed = 1;

    parameters = new();
    if ($value$plusargs("params=%s", file)) parameters.read(file);
    void'($value$plusargs("seed=%d", seed));

    loop = new(parameters);
    quantizer = new(parameters.get("comparator_offset_mv") * 1e-3, parameters.get("comparator_hysteresis_mv") * 1e-3);
    noise1 = new(seed, 1, parameters.get("in1_white_nv") * 1e-9, parameters.get("in1_flicker_nv") * 1e-9);
    noise2 = new(seed, 2, parameters.get("in2_white_nv") * 1e-9, parameters.get("in2_flicker_nv") * 1e-9);
    rise_delay = parameters.get("dac_rise_delay_ns") * 1e-3;
    fall_delay = parameters.get("dac_fall_delay_ns") * 1e-3;

    started = 1'b0;
    decision = 1'b0;
    dac_bit = 1'b0;
    code_in_use = -1;
    cycles = 0;
    x1_peak = 0.0;
    x2_peak = 0.0;
    clamped_substeps = 0;
    bs = 1'b0;
  end

  function automatic real level(bit value);
    return value ? 1.0 : -1.0;
  endfunction

  function automatic real peak(real largest, real value);
    real magnitude = value < 0.0 ? -value : value;
    return magnitude > largest ? magnitude : largest;
  endfunction

  // the period that ends at this edge, then the decision on it
  always @(posedge clk) begin
    if (int'(code) != code_in_use) begin
      code_in_use = int'(code);
      loop.set_code(code_in_use);
    end

    if (started) begin
      automatic real noise_in1 = noise1.next();
      automatic real noise_in2 = noise2.next();
      automatic real edge_time = -1.0;
      automatic int edge_substep = -1;

      // the bit decided one period ago reaches the DAC after its own edge delay
      if (decision != dac_bit) begin
        edge_time = (decision ? rise_delay : fall_delay) * SUBSTEPS;
        edge_substep = int'($floor(edge_time));
      end

      for (int k = 0; k < SUBSTEPS; k++) begin
        automatic real u = xin_before + (xin - xin_before) * (k + 0.5) / SUBSTEPS + noise_in1;
        automatic real dac_start = level(k <= edge_substep ? dac_bit : decision);
        automatic real dac_end = level(k < edge_substep ? dac_bit : decision);
        loop.advance(u, noise_in2, dac_start, dac_end, k == edge_substep ? edge_time - edge_substep : -1.0);

        x1_peak = peak(x1_peak, loop.output_value(1));
        x2_peak = peak(x2_peak, loop.output_value(2));
        if (loop.regime1 == CLAMPED || loop.regime2 == CLAMPED) clamped_substeps++;
      end
      dac_bit = decision;
      cycles++;
    end

    decision = quantizer.decide(loop.output_value(2));
    xin_before = xin;
    started = 1'b1;
  end

  always @(negedge clk) bs <= decision;

  final begin
    $display("blocks = %0s", parameters.is_ideal ? "ideal" : "parameters");
    $display("cycles = %0d", cycles);
    $display("x1_peak_v = %.6f", x1_peak);
    $display("x2_peak_v = %.6f", x2_peak);
    $display("clamped_substeps = %0d", clamped_substeps);
  end

endmodule
