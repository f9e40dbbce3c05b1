// Model bench in Icarus: a photocurrent step and a tone at each frequency of +tones=FILE with
// the model's noise off, then its output noise with no signal over +noise_steps=N steps.
// The loop is held, as in the transistors' AC run in the dark. Run it with +rxfe_noise=0.

`timescale 1ps / 1fs

module model_tb;

  localparam real StepPs = 1.0e12 / (622.08e6 * 32.0);
  localparam real Pi = 3.14159265358979;
  localparam real StepA = 1.0e-6;
  localparam real ToneA = 1.0e-6;

  real iph;
  real vout;
  logic cmp;

  rxfe_model dut (
      .iph(iph),
      .code(4'd8),
      .half(1'b0),
      .blank(1'b1),
      .strobe(1'b0),
      .vout(vout),
      .cmp(cmp)
  );

  integer tones_file, out_file, count, noise_steps;
  string tones_path, out_path;
  real frequency, period_ps, settle_ps, window_ps, t0;
  real sum, sum_squares, mean;

  initial begin
    if (!$value$plusargs("tones=%s", tones_path)) $fatal(1, "model_tb: no +tones=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=FILE");
    if (!$value$plusargs("noise_steps=%d", noise_steps)) $fatal(1, "model_tb: no +noise_steps=N");
    iph = 0.0;
    out_file = $fopen(out_path, "w");

    // sample half a step after the model's own steps, once the DAC's output has settled
    #(StepPs / 2.0 + 400.0 * StepPs);

    // step of 1 uA, 2 ns before it and 20 ns after it recorded
    $fdisplay(out_file, "step %g %.6e", StepA, ($realtime + 40.0 * StepPs) * 1.0e-12);
    repeat (40) begin
      #(StepPs);
      $fdisplay(out_file, "%.6e %.9e", $realtime * 1.0e-12, vout);
    end
    iph = StepA;
    repeat (400) begin
      #(StepPs);
      $fdisplay(out_file, "%.6e %.9e", $realtime * 1.0e-12, vout);
    end

    // tones: settle for five periods or 10 ns, then record at least three periods and 10 ns
    tones_file = $fopen(tones_path, "r");
    if (tones_file == 0) $fatal(1, "model_tb: cannot open %s", tones_path);
    while ($fscanf(tones_file, "%f", frequency) == 1) begin
      period_ps = 1.0e12 / frequency;
      settle_ps = (5.0 * period_ps > 1.0e4) ? 5.0 * period_ps : 1.0e4;
      window_ps = (3.0 * period_ps > 1.0e4) ? 3.0 * period_ps : 1.0e4;
      if (frequency < 2.0e6) settle_ps = period_ps;
      $fdisplay(out_file, "tone %.9e", frequency);
      t0 = $realtime;
      while ($realtime - t0 < settle_ps + window_ps) begin
        iph = StepA + ToneA * $sin(2.0 * Pi * frequency * $realtime * 1.0e-12);
        #(StepPs);
        if ($realtime - t0 >= settle_ps) $fdisplay(out_file, "%.6e %.9e", $realtime * 1.0e-12, vout);
      end
    end
    $fclose(tones_file);

    // noise alone, after 20 ns for the filters to fill
    iph = 0.0;
    dut.noise_on = 1'b1;
    repeat (400) #(StepPs);
    sum = 0.0;
    sum_squares = 0.0;
    repeat (noise_steps) begin
      #(StepPs);
      sum += vout;
      sum_squares += vout * vout;
    end
    mean = sum / noise_steps;
    $fdisplay(out_file, "noise %.6e %0d", $sqrt(sum_squares / noise_steps - mean * mean), noise_steps);
    $fclose(out_file);
    $finish;
  end

endmodule
