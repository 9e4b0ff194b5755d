package sdm_linear;

  localparam int SIZE = 16;

  typedef real matrix_t [SIZE][SIZE];
  typedef real vector_t [SIZE];

  function automatic matrix_t zero_matrix();
    matrix_t m;
    foreach (m[i, j]) m[i][j] = 0.0;
    return m;
  endfunction

  function automatic vector_t zero_vector();
    vector_t v;
    foreach (v[i]) v[i] = 0.0;
    return v;
  endfunction

  function automatic matrix_t product(matrix_t a, matrix_t b, int size);
    matrix_t c = zero_matrix();
    for (int i = 0; i < size; i++)
      for (int k = 0; k < size; k++)
        if (a[i][k] != 0.0)
          for (int j = 0; j < size; j++) c[i][j] += a[i][k] * b[k][j];
    return c;
  endfunction

  function automatic vector_t apply(matrix_t a, vector_t x, int size);
    vector_t y = zero_vector();
    for (int i = 0; i < size; i++)
      for (int j = 0; j < size; j++) y[i] += a[i][j] * x[j];
    return y;
  endfunction

  function automatic real norm(matrix_t a, int size);
    real largest = 0.0;
    for (int i = 0; i < size; i++) begin
      real row = 0.0;
      for (int j = 0; j < size; j++) row += (a[i][j] < 0.0) ? -a[i][j] : a[i][j];
      if (row > largest) largest = row;
    end
    return largest;
  endfunction

  // scaling and squaring with an order-16 Taylor series, exact to rounding for norms below 1/2
  function automatic matrix_t exponential(matrix_t a, int size);
    matrix_t scaled = zero_matrix();
    matrix_t term = zero_matrix();
    matrix_t result = zero_matrix();
    int squarings = 0;
    real scale = 1.0;

    while (norm(a, size) * scale > 0.5) begin
      scale = scale / 2.0;
      squarings++;
    end
    for (int i = 0; i < size; i++)
      for (int j = 0; j < size; j++) scaled[i][j] = a[i][j] * scale;

    for (int i = 0; i < size; i++) begin
      term[i][i] = 1.0;
      result[i][i] = 1.0;
    end
    for (int order = 1; order <= 16; order++) begin
      term = product(term, scaled, size);
      for (int i = 0; i < size; i++)
        for (int j = 0; j < size; j++) begin
          term[i][j] = term[i][j] / order;
          result[i][j] += term[i][j];
        end
    end

    repeat (squarings) result = product(result, result, size);
    return result;
  endfunction

endpackage
