// Invif real-number model

package invif_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam real STEP = 0.5e-9;

  typedef struct {
    real gm;
    real phase_deg;
    real go;
  } unit_t;

  typedef struct {
    unit_t gi;
    unit_t gc1;
    unit_t gc2;
    real rl;
    real cp;
    real cn;
  } integrator_t;

  typedef struct {
    integrator_t i;
    integrator_t q;
  } section_t;

  typedef struct {
    real i;
    real q;
  } pair_t;

  typedef struct {
    real ii;
    real iq;
    real qi;
    real qq;
  } matrix_t;

  typedef struct {
    matrix_t a;
    matrix_t m_inv;
    matrix_t phi;
    matrix_t gamma;
    real g_i;
    real tau_i;
    real g_q;
    real tau_q;
    real decay_rate;
  } coefficients_t;

  // 2x2 arithmetic

  function automatic matrix_t identity();
    return '{ii: 1.0, iq: 0.0, qi: 0.0, qq: 1.0};
  endfunction

  function automatic matrix_t plus(matrix_t a, matrix_t b);
    return '{ii: a.ii + b.ii, iq: a.iq + b.iq, qi: a.qi + b.qi, qq: a.qq + b.qq};
  endfunction

  function automatic matrix_t scaled(matrix_t a, real k);
    return '{ii: k * a.ii, iq: k * a.iq, qi: k * a.qi, qq: k * a.qq};
  endfunction

  function automatic matrix_t times(matrix_t a, matrix_t b);
    return '{ii: a.ii * b.ii + a.iq * b.qi, iq: a.ii * b.iq + a.iq * b.qq,
             qi: a.qi * b.ii + a.qq * b.qi, qq: a.qi * b.iq + a.qq * b.qq};
  endfunction

  function automatic real trace(matrix_t a);
    return a.ii + a.qq;
  endfunction

  function automatic real determinant(matrix_t a);
    return a.ii * a.qq - a.iq * a.qi;
  endfunction

  function automatic matrix_t inverse(matrix_t a);
    return scaled('{ii: a.qq, iq: -a.iq, qi: -a.qi, qq: a.ii}, 1.0 / determinant(a));
  endfunction

  function automatic pair_t apply(matrix_t a, pair_t v);
    return '{i: a.ii * v.i + a.iq * v.q, q: a.qi * v.i + a.qq * v.q};
  endfunction

  function automatic pair_t add(pair_t a, pair_t b);
    return '{i: a.i + b.i, q: a.q + b.q};
  endfunction

  // Units and integrators

  function automatic real unit_g(unit_t u);
    return u.gm * $cos(u.phase_deg * PI / 180.0);
  endfunction

  function automatic real unit_tau(unit_t u, real f0_hz);
    return $tan(u.phase_deg * PI / 180.0) / (2.0 * PI * f0_hz);
  endfunction

  function automatic real coupling(integrator_t k);
    return unit_g(k.gc1) + unit_g(k.gc2);
  endfunction

  function automatic real coupling_tau(integrator_t k, real f0_hz);
    return (unit_g(k.gc1) * unit_tau(k.gc1, f0_hz) + unit_g(k.gc2) * unit_tau(k.gc2, f0_hz))
           / coupling(k);
  endfunction

  function automatic real loss(integrator_t k);
    return 1.0 / k.rl + k.gi.go + k.gc1.go + k.gc2.go;
  endfunction

  function automatic real capacitance(integrator_t k);
    return (k.cp + k.cn) / 4.0;
  endfunction

  // Section coefficients

  // We keep this a call with no_inline_task. Inlined into the update, its
  // locals are cleared on every step, reset or not, and the step loop runs
  // about a third slower.
  function automatic coefficients_t section_coefficients(section_t s, real f0_hz);
    /* verilator no_inline_task */
    coefficients_t c;
    matrix_t m;
    matrix_t a0;
    matrix_t shifted;
    real mean;
    real d;
    real w;

    m = '{ii: capacitance(s.i),
          iq: -coupling(s.i) * coupling_tau(s.i, f0_hz),
          qi: coupling(s.q) * coupling_tau(s.q, f0_hz),
          qq: capacitance(s.q)};
    a0 = '{ii: -loss(s.i),
           iq: -coupling(s.i),
           qi: coupling(s.q),
           qq: -loss(s.q)};
    c.m_inv = inverse(m);
    c.a = times(c.m_inv, a0);

    // exp(A T)
    mean = trace(c.a) / 2.0;
    d = mean * mean - determinant(c.a);
    shifted = plus(c.a, scaled(identity(), -mean));
    if (d < 0.0) begin
      w = $sqrt(-d);
      c.phi = plus(scaled(identity(), $cos(w * STEP)), scaled(shifted, $sin(w * STEP) / w));
    end else if (d > 0.0) begin
      w = $sqrt(d);
      c.phi = plus(scaled(identity(), $cosh(w * STEP)), scaled(shifted, $sinh(w * STEP) / w));
    end else begin
      c.phi = plus(identity(), scaled(shifted, STEP));
    end
    c.phi = scaled(c.phi, $exp(mean * STEP));

    c.gamma = times(times(inverse(c.a), plus(c.phi, scaled(identity(), -1.0))), c.m_inv);

    c.g_i = unit_g(s.i.gi);
    c.tau_i = unit_tau(s.i.gi, f0_hz);
    c.g_q = unit_g(s.q.gi);
    c.tau_q = unit_tau(s.q.gi, f0_hz);

    // slowest eigenvalue, for the settling time
    c.decay_rate = (d > 0.0) ? -(mean + $sqrt(d)) : -mean;
    return c;
  endfunction

endpackage


// One complex section: the I and Q lossy integrators, cross-coupled so that
// the pole sits at +fc. The state y is advanced by the exact discretisation
// of M dy/dt = A0 y + u with u held over one step, and dy is the derivative
// at the start of the step, which the next section's input units need.
module invif_section
  import invif_pkg::*;
(
  input  logic     clk,
  input  logic     reset,
  input  real      f0_hz,
  input  section_t params,
  input  pair_t    x,
  input  pair_t    dx,
  output pair_t    y,
  output pair_t    dy
);

  coefficients_t c;
  pair_t u;
  pair_t u_last;

  // Coefficients load while reset is asserted and hold after it.
  always_ff @(posedge clk)
    if (reset) c <= section_coefficients(params, f0_hz);

  always_comb begin
    u.i = c.g_i * (x.i - c.tau_i * dx.i);
    u.q = c.g_q * (x.q - c.tau_q * dx.q);
  end

  // The held input jumps at the step, so dy/dt does too. We take the mean
  // of its values on either side, which keeps the cascade's image phasor
  // within 0.001 % of the closed form where the one-sided value was 0.3 %
  // off with leading units.
  always_comb dy = add(apply(c.a, y), apply(c.m_inv, '{i: (u.i + u_last.i) / 2.0, q: (u.q + u_last.q) / 2.0}));

  always_ff @(posedge clk) begin
    if (reset) begin
      y <= '{i: 0.0, q: 0.0};
      u_last <= '{i: 0.0, q: 0.0};
    end else begin
      y <= add(apply(c.phi, y), apply(c.gamma, u));
      u_last <= u;
    end
  end

endmodule


// The filter: three complex sections in cascade, each with its own
// parameters. Every section's output is brought out, so a testbench can take
// the response after any of them.
module invif
  import invif_pkg::*;
(
  input  logic     clk,
  input  logic     reset,
  input  real      f0_hz,
  input  section_t params [3],
  input  pair_t    x,
  input  pair_t    dx,
  output pair_t    y [3]
);

  pair_t dy1;
  pair_t dy2;
  // verilator lint_off UNUSEDSIGNAL
  pair_t dy3;
  // verilator lint_on UNUSEDSIGNAL

  invif_section section1 (.clk, .reset, .f0_hz, .params(params[0]),
                          .x,         .dx,        .y(y[0]), .dy(dy1));
  invif_section section2 (.clk, .reset, .f0_hz, .params(params[1]),
                          .x(y[0]),   .dx(dy1),   .y(y[1]), .dy(dy2));
  invif_section section3 (.clk, .reset, .f0_hz, .params(params[2]),
                          .x(y[1]),   .dx(dy2),   .y(y[2]), .dy(dy3));

endmodule
