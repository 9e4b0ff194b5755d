package sdm_parameters;

  localparam real INFINITY = $bitstoreal(64'h7ff0000000000000);

  typedef string words_t [$];

  class model_parameters;
    real value[string];
    bit may_be_infinite[string];
    bit is_ideal = 1'b1;

    function new();
      // ideal blocks at code 15
      define("rcfs_in1", 4.0);
      define("rcfs_dac1", 4.0);
      define("rcfs_in2", 2.0);
      define("rcfs_dac2", 4.0);
      define("ck_over_c2", 0.109375);
      define("lag_in1_ns", 0.0);
      define("lag_dac1_ns", 0.0);
      define("lag_in2_ns", 0.0);
      define("lag_dac2_ns", 0.0);
      define("lag_k0_ns", 0.0);
      define("ota1_gain_db", INFINITY, 1'b1);
      define("ota2_gain_db", INFINITY, 1'b1);
      define("ota1_ugf_mhz", INFINITY, 1'b1);
      define("ota2_ugf_mhz", INFINITY, 1'b1);
      define("ota1_limit_v", INFINITY, 1'b1);
      define("ota2_limit_v", INFINITY, 1'b1);
      define("comparator_offset_mv", 0.0);
      define("comparator_hysteresis_mv", 0.0);
      define("dac_rise_delay_ns", 500.0);
      define("dac_fall_delay_ns", 500.0);
      define("in1_white_nv", 0.0);
      define("in1_flicker_nv", 0.0);
      define("in2_white_nv", 0.0);
      define("in2_flicker_nv", 0.0);

      // C(code) / C(15) of each trim bank
      for (int code = 0; code < 32; code++) begin
        define(bank_name(1, code), 0.70 + 0.02 * code);
        define(bank_name(2, code), 0.70 + 0.02 * code);
      end
    endfunction

    static function string bank_name(int integrator, int code);
      return $sformatf("bank%0d_ratio_%02d", integrator, code);
    endfunction

    function void define(string name, real ideal, bit infinite_allowed = 1'b0);
      value[name] = ideal;
      may_be_infinite[name] = infinite_allowed;
    endfunction

    function real get(string name);
      if (!value.exists(name)) $fatal(1, "sdm_model: no parameter %s", name);
      return value[name];
    endfunction

    function void read(string file);
      int descriptor;
      int line_number = 0;
      string line;
      bit seen[string];

      descriptor = $fopen(file, "r");
      if (descriptor == 0) $fatal(1, "sdm_model: cannot open parameter file %s", file);

      while ($fgets(line, descriptor) > 0) begin
        words_t words;
        real number;
        line_number++;
        words = split(line);
        if (words.size() == 0) continue;

        if (words.size() != 2)
          $fatal(1, "sdm_model: %s:%0d: expected a name and a value", file, line_number);
        if (!value.exists(words[0]))
          $fatal(1, "sdm_model: %s:%0d: unknown parameter %s", file, line_number, words[0]);
        if (seen.exists(words[0]))
          $fatal(1, "sdm_model: %s:%0d: %s given twice", file, line_number, words[0]);

        if (words[1] == "inf" && may_be_infinite[words[0]]) number = INFINITY;
        else if (is_number(words[1])) number = words[1].atoreal();
        else $fatal(1, "sdm_model: %s:%0d: %s is not a number", file, line_number, words[1]);

        value[words[0]] = number;
        seen[words[0]] = 1'b1;
      end
      $fclose(descriptor);

      foreach (value[name])
        if (!seen.exists(name)) $fatal(1, "sdm_model: %s gives no %s", file, name);
      is_ideal = 1'b0;
      check_ranges();
    endfunction

    function void check_ranges();
      foreach (value[name]) begin
        real number = value[name];
        bit bad;
        if (number != number) $fatal(1, "sdm_model: %s is not a number", name);
        if (name.substr(0, 3) == "rcfs" || name.substr(0, 3) == "ota1" || name.substr(0, 3) == "ota2"
            || name.substr(0, 3) == "bank")
          bad = number <= 0.0;
        else if (name == "comparator_offset_mv")
          bad = number == INFINITY || -number == INFINITY;
        else if (name.substr(0, 2) == "lag" || name.substr(0, 2) == "dac")
          bad = number < 0.0 || number >= 1000.0;
        else
          bad = number < 0.0 || number == INFINITY;
        if (bad) $fatal(1, "sdm_model: %s = %g is out of range", name, number);
      end
    endfunction

    static function bit is_space(byte character);
      return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // a comment runs from # to the end of the line
    static function automatic words_t split(string line);
      words_t words;
      string word = "";
      for (int i = 0; i < line.len(); i++) begin
        byte character = line.getc(i);
        if (character == "#") break;
        if (is_space(character)) begin
          if (word.len() > 0) words.push_back(word);
          word = "";
        end else begin
          word = {word, string'(character)};
        end
      end
      if (word.len() > 0) words.push_back(word);
      return words;
    endfunction

    // decimal with an optional sign, fraction and exponent, so that atoreal never sees garbage
    static function automatic bit is_number(string text);
      int i = 0;
      int digits = 0;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
      if (i < text.len() && text.getc(i) == ".") begin
        i++;
        while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
      end
      if (digits == 0) return 1'b0;
      if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
        int exponent_digits = 0;
        i++;
        if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
        while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; exponent_digits++; end
        if (exponent_digits == 0) return 1'b0;
      end
      return i == text.len();
    endfunction
  endclass

endpackage
