// Long eye of the channel model: reset, the trim search in the dark, steady light from done,
// then PRBS of 0 to 20 uA from 5.5 us after done. Writes the pattern and the output from the
// first judged bit on.

`timescale 1ps / 1fs

module eye_tb;

  localparam real UnitPs = 1.0e12 / 622.08e6;
  localparam real StepPs = UnitPs / 32.0;
  localparam real ClockPs = 8.0 * UnitPs;
  localparam real PeakA = 20.0e-6;
  localparam real LightDelayPs = 5.5e6;
  localparam int LeadInBits = 32;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp, half, strobe, blank, done;
  logic [3:0] code;
  real iph = 0.0;
  real vout;

  trim_sar search (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .code(code),
      .half(half),
      .strobe(strobe),
      .blank(blank),
      .done(done)
  );

  rxfe_model channel (
      .iph(iph),
      .code(code),
      .half(half),
      .blank(blank),
      .strobe(strobe),
      .vout(vout),
      .cmp(cmp)
  );

  always #(ClockPs / 2.0) clk = ~clk;

  integer order, bit_count, pattern_file, wave_file, index;
  logic [14:0] lfsr;
  logic data_bit;
  string pattern_path, wave_path;
  real start_ps;

  // PRBS7 is x^7 + x^6 + 1, PRBS15 is x^15 + x^14 + 1
  function automatic logic next_bit();
    logic feedback;
    feedback = (order == 7) ? lfsr[6] ^ lfsr[5] : lfsr[14] ^ lfsr[13];
    lfsr = {lfsr[13:0], feedback};
    return feedback;
  endfunction

  initial begin
    if (!$value$plusargs("order=%d", order) || (order != 7 && order != 15))
      $fatal(1, "eye_tb: +order=7 or +order=15");
    if (!$value$plusargs("bits=%d", bit_count)) $fatal(1, "eye_tb: no +bits=N");
    if (!$value$plusargs("pattern=%s", pattern_path)) $fatal(1, "eye_tb: no +pattern=FILE");
    if (!$value$plusargs("wave=%s", wave_path)) $fatal(1, "eye_tb: no +wave=FILE");
    lfsr = '1;

    #20000 rst_n = 1'b1;
    @(posedge done);
    #1;
    iph = PeakA / 2.0;
    #(LightDelayPs);

    // bits start on the model's step grid, half a step before an update
    start_ps = $realtime;
    pattern_file = $fopen(pattern_path, "w");
    wave_file = $fopen(wave_path, "w");
    $fdisplay(pattern_file, "start_s %.9e", start_ps * 1.0e-12);
    $fdisplay(pattern_file, "unit_interval_s %.9e", UnitPs * 1.0e-12);
    $fdisplay(pattern_file, "lead_in_bits %0d", LeadInBits);
    fork
      for (index = 0; index < LeadInBits + bit_count + 8; index++) begin
        data_bit = next_bit();
        if (index < LeadInBits + bit_count) $fdisplay(pattern_file, "%0d", data_bit);
        iph = data_bit ? PeakA : 0.0;
        #(UnitPs);
      end
      begin
        #(LeadInBits * UnitPs - 2.0 * StepPs);
        repeat ((bit_count + 6) * 32) begin
          #(StepPs);
          $fdisplay(wave_file, "%.7e %.5e", $realtime * 1.0e-12, vout);
        end
      end
    join
    $fclose(pattern_file);
    $fclose(wave_file);
    $finish;
  end

endmodule
