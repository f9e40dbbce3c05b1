// Self-checking testbench of trim_sar around the real-number model of the channel

`timescale 1ps / 1fs

module logic_tb;

  localparam real ClockPs = 12860.0;
  localparam int WaitCycles = 96;
  localparam int SearchCycles = 110;
  localparam int SettleCycles = 2;
  localparam int HalfCycles = SearchCycles - SettleCycles;
  localparam int HoldCycles = 8;
  localparam int Bits = 4;
  localparam real Mv = 1.0e-3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp;
  logic [3:0] code;
  logic half, strobe, blank, done;
  real iph = 0.0;
  real vout;

  trim_sar dut (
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

  integer failures = 0;
  integer cases = 0;
  integer cycles_max = 0;
  integer off_nearest = 0;
  integer off_search = 0;
  integer clamped = 0;
  integer strobes;
  real case_offset, case_latch;
  bit case_noisy;
  integer case_seed;

  task automatic fail(input string what);
    failures++;
    if (case_noisy)
      $display("FAIL case %0d (offset %+.3f mV, latch %+.1f mV, noise seed %0d): %0s", cases, case_offset / Mv,
               case_latch / Mv, case_seed, what);
    else
      $display("FAIL case %0d (offset %+.3f mV, latch %+.1f mV): %0s", cases, case_offset / Mv, case_latch / Mv,
               what);
  endtask

  // strobes of one search
  always @(posedge strobe) begin
    logic [3:0] trial;
    if (strobes < Bits) begin
      trial = 4'b1000 >> strobes;
      if ((code & ((trial << 1) - 4'd1)) != trial)
        fail($sformatf("strobe %0d with code %b, not trying bit %0d", strobes + 1, code, Bits - 1 - strobes));
    end
    if (half !== 1'b1 || blank !== 1'b1)
      fail($sformatf("strobe %0d with half %b and blank %b", strobes + 1, half, blank));
    strobes++;
  end

  // Checks at every rising edge after release. blank is the inverse of done, half is high
  // until the edge of the last decision, two cycles before done, and a strobe rises only
  // on a code that has stood since the edge before.
  integer blank_edges, half_edges, code_edges;
  integer first_blank_edge, first_half_edge, first_code_edge;

  task automatic check_edge(input integer cycle, input logic [3:0] code_before, input logic strobe_before);
    if (blank !== ~done) begin
      if (blank_edges == 0) first_blank_edge = cycle;
      blank_edges++;
    end
    if (half !== (cycle < HalfCycles)) begin
      if (half_edges == 0) first_half_edge = cycle;
      half_edges++;
    end
    if (strobe === 1'b1 && strobe_before === 1'b0 && code !== code_before) begin
      if (code_edges == 0) first_code_edge = cycle;
      code_edges++;
    end
  endtask

  // reference answers from the model's own DAC table
  function automatic real output_at(input real offset, input int half_state, input int trial);
    return offset + channel.dac_v[half_state][trial];
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic int nearest_code(input real offset);
    int best = 0;
    for (int trial = 1; trial < 16; trial++)
      if (magnitude(output_at(offset, 0, trial)) < magnitude(output_at(offset, 0, best))) best = trial;
    return best;
  endfunction

  function automatic int search_code(input real offset, input real latch_offset);
    int result = 0;
    for (int index = Bits - 1; index >= 0; index--)
      if (output_at(offset, 1, result | (1 << index)) > latch_offset) result = result | (1 << index);
    return result;
  endfunction

  // The search picks the upper of two adjacent codes when the upper code's output with half
  // on is above the latch's threshold, and the nearest-zero rule picks it when the midpoint
  // of their outputs with half off is above zero. The two differ only when that midpoint lies
  // between zero and the search's own threshold on it (the latch offset plus the half cell's
  // departure from half a step), and only such a case may end one code off.
  function automatic bit explained(input int first, input int second, input real offset,
                                   input real latch_offset);
    int lower;
    real midpoint, threshold;
    lower = (first < second) ? first : second;
    midpoint = (output_at(offset, 0, lower) + output_at(offset, 0, lower + 1)) / 2.0;
    threshold = latch_offset + (channel.dac_v[0][lower] - channel.dac_v[0][lower + 1]) / 2.0
              - (channel.dac_v[1][lower + 1] - channel.dac_v[0][lower + 1]);
    return (midpoint >= 0.0 && midpoint <= threshold) || (midpoint <= 0.0 && midpoint >= threshold);
  endfunction

  task automatic run_case(input real offset, input real latch_offset, input bit noisy, input integer seed);
    integer cycles, strobe_cycles, wait_errors, hold_errors, expected, nearest, distance;
    logic [3:0] final_code, code_before;
    logic strobe_before;

    cases++;
    case_offset = offset;
    case_latch = latch_offset;
    case_noisy = noisy;
    case_seed = seed;

    // reset, with the channel set up while it is held
    @(negedge clk);
    rst_n = 1'b0;
    channel.offset_v = offset;
    channel.latch_offset_v = latch_offset;
    channel.noise_on = noisy;
    channel.seed = seed;
    repeat (2) @(negedge clk);
    strobes = 0;
    rst_n = 1'b1;

    // rising edges from release until done, sampled just after each edge
    cycles = 0;
    strobe_cycles = 0;
    wait_errors = 0;
    blank_edges = 0;
    half_edges = 0;
    code_edges = 0;
    code_before = code;
    strobe_before = strobe;
    while (done !== 1'b1 && cycles < SearchCycles + 20) begin
      @(posedge clk);
      #1;
      cycles++;
      check_edge(cycles, code_before, strobe_before);
      code_before = code;
      strobe_before = strobe;
      if (strobe === 1'b1) strobe_cycles++;
      if (cycles <= WaitCycles && (code !== 4'd8 || half !== 1'b1 || blank !== 1'b1 || strobe !== 1'b0))
        wait_errors++;
    end
    if (cycles > cycles_max) cycles_max = cycles;
    final_code = code;

    // sequence
    if (done !== 1'b1) fail($sformatf("done not risen %0d cycles after reset", cycles));
    else if (cycles != SearchCycles) fail($sformatf("done rose %0d cycles after reset, not %0d", cycles, SearchCycles));
    if (wait_errors > 0) fail($sformatf("code, half, blank or strobe moved in %0d wait cycles", wait_errors));
    if (blank !== 1'b0 || half !== 1'b0) fail($sformatf("blank %b and half %b at done", blank, half));
    if (strobes != Bits || strobe_cycles != Bits)
      fail($sformatf("%0d strobes over %0d cycles, not %0d single-cycle strobes", strobes, strobe_cycles, Bits));

    // code
    expected = search_code(offset, latch_offset);
    nearest = nearest_code(offset);
    if ($isunknown(final_code)) begin
      fail($sformatf("code %b at done", final_code));
    end else if (!noisy) begin
      if (final_code != expected)
        fail($sformatf("code %0d, the search on the DAC table gives %0d", final_code, expected));
      distance = (final_code > nearest) ? final_code - nearest : nearest - final_code;
      if (distance == 1) off_nearest++;
      if (distance > 1 || (distance == 1 && !explained(final_code, nearest, offset, latch_offset)))
        fail($sformatf("code %0d, nearest zero is %0d, not explained by the latch offset", final_code, nearest));
      if (output_at(offset, 1, 15) > latch_offset) begin
        clamped++;
        if (final_code != 15) fail($sformatf("code %0d beyond the range, not clamped at 15", final_code));
      end
      if (output_at(offset, 1, 0) <= latch_offset) begin
        clamped++;
        if (final_code != 0) fail($sformatf("code %0d beyond the range, not clamped at 0", final_code));
      end
    end else begin
      distance = (final_code > expected) ? final_code - expected : expected - final_code;
      if (distance == 1) off_search++;
      if (distance > 1) fail($sformatf("code %0d with noise, the search without it gives %0d", final_code, expected));
    end

    // after done the outputs hold and the latch clock stays low
    hold_errors = 0;
    repeat (HoldCycles) begin
      @(posedge clk);
      #1;
      cycles++;
      check_edge(cycles, code_before, strobe_before);
      code_before = code;
      strobe_before = strobe;
      if (code !== final_code || done !== 1'b1 || blank !== 1'b0 || half !== 1'b0 || strobe !== 1'b0)
        hold_errors++;
    end
    if (hold_errors > 0 || strobes != Bits) fail($sformatf("outputs moved in %0d cycles after done", hold_errors));

    // edge by edge
    if (blank_edges > 0)
      fail($sformatf("blank not the inverse of done at %0d edges, first at edge %0d", blank_edges, first_blank_edge));
    if (half_edges > 0)
      fail($sformatf("half not high before edge %0d and low from it at %0d edges, first at edge %0d", HalfCycles,
                     half_edges, first_half_edge));
    if (code_edges > 0)
      fail($sformatf("code changed in the cycle before %0d strobes, first at edge %0d", code_edges, first_code_edge));
  endtask

  localparam int LatchCount = 5;
  localparam real Near = 0.02e-3;

  // about the latch's sigma in the channel, and three times it
  function automatic real latch_offset(input int index);
    case (index % LatchCount)
      0: return 0.0;
      1: return 1.2e-3;
      2: return -1.2e-3;
      3: return 3.6e-3;
      default: return -3.6e-3;
    endcase
  endfunction

  integer noise_seed = 20260;
  real offset;

  initial begin
    // let the model read its parameters
    #(ClockPs);

    // offsets across and beyond the DAC's reach, in 1 mV steps, at each latch offset
    for (int index = 0; index < LatchCount; index++)
      for (int millivolts = -60; millivolts <= 60; millivolts++)
        run_case(millivolts * Mv, latch_offset(index), 1'b0, 1);

    // just either side of each decision of the search, and of each midpoint of the staircase
    for (int index = 0; index < 3; index++)
      for (int upper = 1; upper < 16; upper++) begin
        offset = latch_offset(index) - channel.dac_v[1][upper];
        run_case(offset + Near, latch_offset(index), 1'b0, 1);
        run_case(offset - Near, latch_offset(index), 1'b0, 1);
      end
    for (int upper = 1; upper < 16; upper++) begin
      offset = -(channel.dac_v[0][upper - 1] + channel.dac_v[0][upper]) / 2.0;
      run_case(offset + Near, 0.0, 1'b0, 1);
      run_case(offset - Near, 0.0, 1'b0, 1);
    end

    // noise on, each case with its own seed
    for (int index = 0; index < 24; index++) begin
      offset = ($random(noise_seed) % 45000) * 1.0e-6;
      run_case(offset, latch_offset(index), 1'b1, 101 + index);
    end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("cycles = %0d", cycles_max);
    $display("clamped = %0d", clamped);
    $display("off_nearest = %0d", off_nearest);
    $display("noise_off_search = %0d", off_search);
    $finish;
  end

endmodule
