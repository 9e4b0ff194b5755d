package sdm_comparator;

  class comparator;
    real offset;
    real hysteresis;
    bit decision;

    // offset and full hysteresis width in volts, both referred to x2
    function new(real offset_v, real hysteresis_v);
      offset = offset_v;
      hysteresis = hysteresis_v;
      decision = 1'b0;
    endfunction

    function bit decide(real x2);
      real threshold = decision ? offset - hysteresis / 2.0 : offset + hysteresis / 2.0;
      decision = x2 > threshold;
      return decision;
    endfunction
  endclass

endpackage
