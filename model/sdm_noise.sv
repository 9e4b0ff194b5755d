package sdm_noise;

  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD = 1.0e-6;

  // flicker as a sum of first-order sections, two a decade from 0.1 Hz to 31.6 kHz, flat in f S(f) within 0.05 dB over the band
  localparam int SECTIONS = 12;
  localparam real LOWEST_CORNER_HZ = 0.1;

  class noise_source;
    longint unsigned state;
    real white_rms;
    real section_rms;
    real pole[SECTIONS];
    real section[SECTIONS];
    real spare;
    bit has_spare;

    // densities in V/sqrt(Hz), flicker at 1 Hz, one sample held for each clock period
    function new(longint unsigned seed, int stream, real white_density, real flicker_density);
      state = mix(seed ^ (64'h9e3779b97f4a7c15 * longint'(stream) + 1));
      if (state == 0) state = 1;
      has_spare = 1'b0;
      white_rms = white_density / $sqrt(2.0 * PERIOD);
      section_rms = flicker_density * $sqrt($ln(10.0) / 2.0);
      for (int k = 0; k < SECTIONS; k++) begin
        real corner = LOWEST_CORNER_HZ * (10.0 ** (k / 2.0));
        pole[k] = $exp(-2.0 * PI * corner * PERIOD);
        section[k] = section_rms * gaussian();
      end
    endfunction

    static function longint unsigned mix(longint unsigned x);
      x = x + 64'h9e3779b97f4a7c15;
      x = (x ^ (x >> 30)) * 64'hbf58476d1ce4e5b9;
      x = (x ^ (x >> 27)) * 64'h94d049bb133111eb;
      return x ^ (x >> 31);
    endfunction

    function real uniform();
      state ^= state >> 12;
      state ^= state << 25;
      state ^= state >> 27;
      return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function real gaussian();
      real radius, angle;
      if (has_spare) begin
        has_spare = 1'b0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * PI * uniform();
      spare = radius * $sin(angle);
      has_spare = 1'b1;
      return radius * $cos(angle);
    endfunction

    function real next();
      real sample = 0.0;
      if (white_rms > 0.0) sample = white_rms * gaussian();
      if (section_rms > 0.0)
        for (int k = 0; k < SECTIONS; k++) begin
          section[k] = pole[k] * section[k] + $sqrt(1.0 - pole[k] * pole[k]) * section_rms * gaussian();
          sample += section[k];
        end
      return sample;
    endfunction
  endclass

endpackage
