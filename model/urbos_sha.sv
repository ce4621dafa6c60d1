// ----------------------------------------------------------------------------
// urbos_sha.sv  real-number model of the URBOS front end
// ----------------------------------------------------------------------------
module urbos_sha_model (
    input  logic        step,
    input  logic        rst,
    input  logic        clk,
    input  real         dt,
    input  real         vin,
    input  real         vcm,

    // bootstrapped switch and source
    input  real         tau0,
    input  real         tau1,
    input  real         tau2,
    input  real         tau3,
    input  real         tau4,

    // clock windows after the clk rising edge
    input  real         track_start,
    input  real         sample_at,
    input  real         hold_start,
    input  real         read_at,

    // sampling transfer and noise
    input  real         k2,
    input  real         k3,
    input  real         slope_square0,
    input  real         slope_square1,
    input  real         slope_square2,
    input  real         noise_rms,
    input  logic [63:0] seed,

    // charge transfer and OTA
    input  real         gain_ratio,
    input  real         inv_beta,
    input  real         offset,
    input  real         h1,
    input  real         h2,
    input  real         h3,
    input  real         h4,
    input  real         h5,
    input  real         loop_crossover_hz,
    input  real         phase_margin_deg,
    input  real         slew_rate,

    // slow settling left at the read, against the hold target
    input  real         slow_tail1,
    input  real         slow_tail2,
    input  real         slow_tail3,

    // input during hold, output rate and step against v - VMID
    input  real         hold_rate0,
    input  real         hold_rate1,
    input  real         hold_rate2,
    input  real         hold_rate3,
    input  real         hold_rate4,
    input  real         hold_feed1,
    input  real         hold_feed2,
    input  real         hold_feed3,
    input  real         hold_feed4,

    output logic        sampled,
    output logic        valid,
    output logic        fault,
    output real         held
);

  localparam real VMID       = 0.9;
  localparam real PI         = 3.14159265358979323846;
  localparam int  SUBSTEPS   = 8;
  localparam int  ITERATIONS = 6;

  // bottom plates vp and vn, hold target vf, loop states vint and vout,
  // input in hold as drift and feed, last differential input
  logic [31:0] count, count_next, since, since_next;
  logic        clk_last;
  logic [63:0] rng, rng_next;
  real         vp, vn, vp_next, vn_next;
  real         vf, vf_next;
  real         vint, vout, vint_next, vout_next;
  real         drift, drift_next, feed_at, feed_at_next, vdiff;
  logic        sampling, tracking, holding, reading, bad_tau;

  // --------------------------------------------------------------------------
  // Equations
  // --------------------------------------------------------------------------
  function automatic real tau(input real v);
    real u;
    u = v - VMID;
    return tau0 + u * (tau1 + u * (tau2 + u * (tau3 + u * tau4)));
  endfunction

  function automatic real lag(input real v, input real source);
    return source + (v - source) * $exp(-dt / tau(v));
  endfunction

  function automatic real transfer(input real q);
    return q + k2 * q * q + k3 * q * q * q;
  endfunction

  // sampling-edge charge in the square of the input slope
  function automatic real edge_square(input real q, input real slope);
    return (slope_square0 + q * (slope_square1 + q * slope_square2)) * slope * slope;
  endfunction

  function automatic real hold_rate(input real v);
    real u;
    u = v - VMID;
    return hold_rate0 + u * (hold_rate1 + u * (hold_rate2 + u * (hold_rate3 + u * hold_rate4)));
  endfunction

  function automatic real slow_tail(input real v);
    return v * (slow_tail1 + v * (slow_tail2 + v * slow_tail3));
  endfunction

  function automatic real hold_feed(input real v);
    real u;
    u = v - VMID;
    return u * (hold_feed1 + u * (hold_feed2 + u * (hold_feed3 + u * hold_feed4)));
  endfunction

  function automatic real ota_input(input real v);
    return v * (h1 + v * (h2 + v * (h3 + v * (h4 + v * h5))));
  endfunction

  function automatic real hold_target(input real qs);
    real v;
    v = gain_ratio * qs + offset;
    for (int i = 0; i < ITERATIONS; i++)
      v = gain_ratio * qs + inv_beta * ota_input(v) + offset;
    return v;
  endfunction

  function automatic int steps(input real t);
    return $rtoi(t / dt + 0.5);
  endfunction

  // --------------------------------------------------------------------------
  // Gaussian draws
  // --------------------------------------------------------------------------
  // Normal draws come from xorshift64* and Box-Muller. The state is seeded
  // through splitmix64, because a zero state would never leave zero.
  function automatic logic [63:0] splitmix(input logic [63:0] s);
    logic [63:0] z;
    z = s + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (z == 64'd0) ? 64'd1 : z;
  endfunction

  function automatic logic [63:0] xorshift(input logic [63:0] s);
    logic [63:0] x;
    x = s;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    return x;
  endfunction

  // top 53 bits of the scrambled state, mapped onto (0, 1]
  function automatic real uniform(input logic [63:0] s);
    logic [63:0] x;
    x = (s * 64'h2545F4914F6CDD1D) >> 11;
    return (real'(x) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input logic [63:0] s);
    logic [63:0] first;
    first = xorshift(s);
    return $sqrt(-2.0 * $ln(uniform(first))) * $cos(2.0 * PI * uniform(xorshift(first)));
  endfunction

  // --------------------------------------------------------------------------
  // Hold loop
  // --------------------------------------------------------------------------
  // Loop gain K/(s(1 + s/p)) with crossover fc and margin pm. The linear
  // part is advanced by its exact propagator exp(A h) = E I + S (A - m I),
  // m = -p/2, so a stiff loop stays stable at any step.
  real pole, gain, substep, decay, phi11, phi12, phi21, phi22;

  always_comb begin
    real omega, m, discriminant, root, e, s;
    omega   = 2.0 * PI * loop_crossover_hz;
    pole    = omega * $tan(phase_margin_deg * PI / 180.0);
    gain    = omega * $sqrt(1.0 + (omega / pole) * (omega / pole));
    substep = dt / SUBSTEPS;
    decay   = $exp(-pole * substep);

    m            = -0.5 * pole;
    discriminant = m * m - gain * pole;
    if (discriminant < 0.0) begin
      root = $sqrt(-discriminant);
      e    = $exp(m * substep) * $cos(root * substep);
      s    = $exp(m * substep) * $sin(root * substep) / root;
    end else begin
      root = $sqrt(discriminant);
      e    = 0.5 * ($exp((m + root) * substep) + $exp((m - root) * substep));
      if (root * substep > 1e-4)
        s = 0.5 * ($exp((m + root) * substep) - $exp((m - root) * substep)) / root;
      else
        s = substep * $exp(m * substep) * (1.0 + root * root * substep * substep / 6.0);
    end

    phi11 = e - m * s;
    phi12 = -gain * s;
    phi21 = pole * s;
    phi22 = e - m * s - pole * s;
  end

  // dvi/dt = clip(K (vf - vo), +/-slew_rate), dvo/dt = p (vi - vo)
  function automatic void settle(inout real vi, inout real vo);
    real error, rate, lead, vi_last;
    for (int i = 0; i < SUBSTEPS; i++) begin
      error = vf - vo;
      if (gain * ((error < 0.0) ? -error : error) > slew_rate) begin
        rate = (error > 0.0) ? slew_rate : -slew_rate;
        lead = vi - vo;
        vi   = vi + rate * substep;
        lead = rate / pole + (lead - rate / pole) * decay;
        vo   = vi - lead;
      end else begin
        vi_last = vi;
        vi      = vf + phi11 * (vi_last - vf) + phi12 * (vo - vf);
        vo      = vf + phi21 * (vi_last - vf) + phi22 * (vo - vf);
      end
    end
  endfunction

  // --------------------------------------------------------------------------
  // Phases
  // --------------------------------------------------------------------------
  always_comb begin
    int n_track, n_sample, n_hold, n_read;
    n_track  = steps(track_start);
    n_sample = steps(sample_at);
    n_hold   = steps(hold_start);
    n_read   = steps(read_at);

    if (clk && !clk_last)
      count_next = 32'd0;
    else
      count_next = (count == '1) ? count : count + 32'd1;

    // The hold is timed from the sampling edge, because it ends after the
    // next clk rising edge.
    tracking   = count_next > n_track && count_next <= n_sample;
    sampling   = count_next == n_sample;
    since_next = sampling ? 32'd0 : (since == '1) ? since : since + 32'd1;
    holding    = since_next > n_hold - n_sample && since_next <= n_read - n_sample;
    reading    = since_next == n_read - n_sample;

    // track
    vp_next = vp;
    vn_next = vn;
    bad_tau = 1'b0;
    if (tracking) begin
      bad_tau = !(tau(vp) > 0.0) || !(tau(vn) > 0.0);
      vp_next = lag(vp, vin);
      vn_next = lag(vn, vcm);
    end

    // sample
    rng_next = rng;
    vf_next  = vf;
    if (sampling) begin
      vf_next  = hold_target(transfer(vp_next - vn_next)
                             + edge_square(vp_next - vn_next, (vin - vcm - vdiff) / dt)
                             + noise_rms * gaussian(rng));
      rng_next = xorshift(xorshift(rng));
    end

    // input during hold, from the sampling edge to the read
    drift_next   = drift;
    feed_at_next = feed_at;
    if (sampling) begin
      drift_next   = 0.0;
      feed_at_next = hold_feed(vin);
    end else if (since_next <= n_read - n_sample)
      drift_next = drift + hold_rate(vin) * dt;

    // hold, from a reset output and shorted bottom plates
    vint_next = vint;
    vout_next = vout;
    if (since_next == n_hold - n_sample) begin
      vint_next = 0.0;
      vout_next = 0.0;
      vp_next   = 0.5 * (vp + vn);
      vn_next   = vp_next;
    end
    if (holding)
      settle(vint_next, vout_next);
  end

  always_ff @(posedge step) begin
    if (rst) begin
      count    <= '1;
      since    <= '1;
      clk_last <= 1'b0;
      rng      <= splitmix(seed);
      vp       <= vin;
      vn       <= vcm;
      vf       <= 0.0;
      vint     <= 0.0;
      vout     <= 0.0;
      drift    <= 0.0;
      feed_at  <= 0.0;
      vdiff    <= vin - vcm;
      sampled  <= 1'b0;
      valid    <= 1'b0;
      fault    <= 1'b0;
      held     <= 0.0;
    end else begin
      count    <= count_next;
      since    <= since_next;
      clk_last <= clk;
      rng      <= rng_next;
      vp       <= vp_next;
      vn       <= vn_next;
      vf       <= vf_next;
      vint     <= vint_next;
      vout     <= vout_next;
      drift    <= drift_next;
      feed_at  <= feed_at_next;
      vdiff    <= vin - vcm;
      sampled  <= sampling;
      valid    <= reading;
      fault    <= bad_tau;
      held     <= vout_next + slow_tail(vf_next) + drift_next + hold_feed(vin) - feed_at_next;
    end
  end

endmodule
