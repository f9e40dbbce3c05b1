// Real-number model of the receive channel, from photocurrent to the differential output
// and the trim latch's decision. The front end is a low-frequency transimpedance behind a
// complex pole pair and one real pole, discretised by the bilinear transform at a fixed
// step of 1/32 UI. The offset, the DAC and the average loop's sink act as currents at the
// input, as they do in the circuit. Input noise is white plus a part rising with frequency,
// fitted so that the output noise matches .noise up to the step's Nyquist frequency. It is
// an estimate, because ngspice's devices are silent in transient.
// Every parameter is read from a file named by +rxfe_params=FILE, written by the model
// bench from block simulations at one corner. +rxfe_seed=N seeds the noise and
// +rxfe_noise=0 turns it off. A testbench may set offset_v, latch_offset_v, noise_on and
// seed after time 0, for one case at a time.

`timescale 1ps / 1fs

module rxfe_model #(
    parameter real STEP_PS = 1.0e12 / (622.08e6 * 32.0)
) (
    input  real        iph,
    input  logic [3:0] code,
    input  logic       half,
    input  logic       blank,
    input  logic       strobe,
    output real        vout,
    output logic       cmp
);

  localparam real Pi = 3.14159265358979;

  // parameters, from the fit
  real zt_ohm;
  real f0_hz;
  real q;
  real fp_hz;
  real f_low_hz;
  real sink_max_a;
  real noise_white;  // A/sqrt(Hz)
  real noise_slope;  // A/sqrt(Hz) per Hz
  real dac_v[2][16];  // output shift at each half state and code

  // set by a testbench for one case
  real offset_v;
  real latch_offset_v;
  integer seed;
  bit noise_on;

  // discrete-time coefficients
  real b0, b1, b2, a1, a2;
  real pole_b, pole_a;
  real dt;

  // state
  real x1, x2, y1, y2;
  real pole_in, pole_out;
  real i_sink;
  real w_previous;

  // parameter file: one "name value" a line, dac_v as "dac_v HALF CODE VALUE", "# " comments
  function automatic void read_parameters(input string path);
    integer file, count, half_index, code_index;
    logic [8*16-1:0] name;
    logic [8*256-1:0] rest;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rxfe_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      if (name == "#") begin
        count = $fgets(rest, file);
      end else if (name == "dac_v") begin
        count = $fscanf(file, "%d %d %f", half_index, code_index, value);
        if (count != 3) $fatal(1, "rxfe_model: bad dac_v line in %s", path);
        dac_v[half_index][code_index] = value;
      end else begin
        count = $fscanf(file, "%f", value);
        if (count != 1) $fatal(1, "rxfe_model: no value for %s in %s", name, path);
        if (name == "zt_ohm") zt_ohm = value;
        else if (name == "f0_hz") f0_hz = value;
        else if (name == "q") q = value;
        else if (name == "fp_hz") fp_hz = value;
        else if (name == "f_low_hz") f_low_hz = value;
        else if (name == "sink_max_a") sink_max_a = value;
        else if (name == "noise_white") noise_white = value;
        else if (name == "noise_slope") noise_slope = value;
        else if (name == "offset_v") offset_v = value;
        else if (name == "latch_offset_v") latch_offset_v = value;
        else $fatal(1, "rxfe_model: unknown parameter %0s in %s", name, path);
      end
    end
    $fclose(file);
  endfunction

  // standard normal draw, Box-Muller on the seeded generator
  function automatic real normal();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * Pi * u2);
  endfunction

  initial begin
    string path;
    real w0, k, norm, wp, kp;

    zt_ohm = 0.0;
    offset_v = 0.0;
    latch_offset_v = 0.0;
    if (!$value$plusargs("rxfe_seed=%d", seed)) seed = 1;
    if (!$value$plusargs("rxfe_noise=%b", noise_on)) noise_on = 1'b1;
    if (!$value$plusargs("rxfe_params=%s", path)) $fatal(1, "rxfe_model: no +rxfe_params=FILE");
    read_parameters(path);
    if (zt_ohm <= 0.0 || f0_hz <= 0.0 || q <= 0.0 || fp_hz <= 0.0)
      $fatal(1, "rxfe_model: %s lacks the transimpedance or its poles", path);

    // complex pair w0^2 / (s^2 + s w0/q + w0^2), prewarped at w0
    dt = STEP_PS * 1.0e-12;
    w0 = 2.0 * Pi * f0_hz;
    k = w0 / $tan(w0 * dt / 2.0);
    norm = k * k + k * w0 / q + w0 * w0;
    b0 = w0 * w0 / norm;
    b1 = 2.0 * b0;
    b2 = b0;
    a1 = 2.0 * (w0 * w0 - k * k) / norm;
    a2 = (k * k - k * w0 / q + w0 * w0) / norm;

    // real pole wp / (s + wp), prewarped at wp
    wp = 2.0 * Pi * fp_hz;
    kp = wp / $tan(wp * dt / 2.0);
    pole_b = wp / (kp + wp);
    pole_a = (wp - kp) / (kp + wp);

    x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
    pole_in = 0.0; pole_out = 0.0;
    i_sink = 0.0;
    w_previous = 0.0;
    vout = 0.0;
    cmp = 1'b0;
  end

  // one step of the channel
  always #(STEP_PS) begin
    real i_noise, i_in, x0, y0, w_now;

    // input noise: white, and white differentiated for the part rising with frequency
    i_noise = 0.0;
    if (noise_on) begin
      w_now = normal() * $sqrt(0.5 / dt);
      i_noise = noise_white * normal() * $sqrt(0.5 / dt)
              + noise_slope / (2.0 * Pi) * (w_now - w_previous) / dt;
      w_previous = w_now;
    end

    // photocurrent less the sink, with the offset and DAC as input currents
    i_in = iph - i_sink + (offset_v + dac_v[half][code]) / zt_ohm + i_noise;

    x0 = zt_ohm * i_in;
    y0 = b0 * x0 + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2;
    x2 = x1; x1 = x0;
    y2 = y1; y1 = y0;

    pole_out = pole_b * (y0 + pole_in) - pole_a * pole_out;
    pole_in = y0;
    vout = pole_out;

    // average loop: an integrator on the output, held at its clamp while blank is high
    if (blank) i_sink = 0.0;
    else begin
      i_sink = i_sink + 2.0 * Pi * f_low_hz * vout / zt_ohm * dt;
      if (i_sink < 0.0) i_sink = 0.0;
      if (i_sink > sink_max_a) i_sink = sink_max_a;
    end
  end

  // trim latch
  always @(posedge strobe) cmp <= (vout > latch_offset_v);

endmodule
