// Reset test of trim_sar: asynchronous resets at pseudo-random moments, outputs watched for X and Z

`timescale 1ps / 1fs

module reset_tb;

  localparam real ClockPs = 12860.0;
  localparam int WaitCycles = 96;
  localparam int SearchCycles = 110;
  localparam int Resets = 400;
  localparam real RecoveryPs = 1000.0;
  localparam logic [7:0] ResetValues = {4'b1000, 1'b1, 1'b0, 1'b1, 1'b0};

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'b0;
  logic [3:0] code;
  logic half, strobe, blank, done;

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

  always #(ClockPs / 2.0) clk = ~clk;

  integer schedule_seed = 4242;
  integer decision_seed = 977;
  integer unknown_outputs = 0;
  integer reset_failures = 0;
  integer resets = 0;
  integer resets_at_edge = 0;
  integer resets_mid_search = 0;
  integer resets_at_done = 0;
  bit watching = 1'b0;

  // latch decisions, fresh at each strobe
  always @(posedge strobe) cmp <= $random(decision_seed);

  function automatic int unknowns();
    return int'($isunknown(code)) + int'($isunknown(half)) + int'($isunknown(strobe))
         + int'($isunknown(blank)) + int'($isunknown(done));
  endfunction

  function automatic logic [7:0] outputs();
    return {code, half, strobe, blank, done};
  endfunction

  task automatic check_reset_values(input string where);
    if (rst_n === 1'b0 && outputs() !== ResetValues) begin
      reset_failures++;
      $display("FAIL at %.3f ns, %0s during reset: code %b half %b strobe %b blank %b done %b",
               $realtime / 1000.0, where, code, half, strobe, blank, done);
    end
  endtask

  // unknowns at every clock edge, as the edge sees them
  always @(posedge clk or negedge clk) begin
    if (watching) unknown_outputs += unknowns();
  end

  // Output changes and reset values are judged 1 fs after the event, once all of that
  // instant's updates are in, so an output is not caught between two others' updates.
  always @(posedge clk or negedge clk) begin
    #0.001;
    check_reset_values("clock edge");
  end

  always @(code or half or strobe or blank or done) begin
    #0.001;
    if (watching) unknown_outputs += unknowns();
    check_reset_values("output change");
  end

  always @(negedge rst_n) begin
    #0.001;
    check_reset_values("assertion");
  end

  function automatic int draw(input int low, input int high);
    return low + int'($unsigned($random(schedule_seed)) % (high - low + 1));
  endfunction

  // time from the last rising edge of the clock
  function automatic real phase(input real time_ps);
    real since_first;
    since_first = time_ps - ClockPs / 2.0;
    return since_first - ClockPs * $floor(since_first / ClockPs);
  endfunction

  task automatic assert_reset(input bit at_edge);
    if (!at_edge) #(draw(1, int'(ClockPs) - 1));
    else resets_at_edge++;
    rst_n = 1'b0;
    resets++;
  endtask

  // Release is kept 1 ns clear of a rising edge, as the flops' recovery and removal times
  // require, so the edge on which the search restarts is known.
  task automatic release_reset();
    real hold, landing;
    hold = draw(1, 3 * int'(ClockPs));
    landing = phase($realtime + hold);
    if (landing < RecoveryPs || landing > ClockPs - RecoveryPs) hold += ClockPs / 2.0;
    #(hold);
    rst_n = 1'b1;
  endtask

  // rising edges after release, with done checked after each; the last edge may carry the
  // next assertion
  task automatic run_edges(input int edges, input bit assert_at_last);
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      @(posedge clk);
      if (edge_count == edges && assert_at_last) break;
      #1;
      if (done !== (edge_count >= SearchCycles)) begin
        reset_failures++;
        $display("FAIL at %.3f ns: done %b at rising edge %0d after release", $realtime / 1000.0, done,
                 edge_count);
      end
    end
  endtask

  initial begin
    int edges;
    bit at_edge;

    // a few edges with the registers still unknown, then the first reset between edges
    repeat (3) @(posedge clk);
    if (unknowns() != 5) begin
      reset_failures++;
      $display("FAIL: outputs known before the first reset, so a missing reset would not show");
    end
    #(ClockPs / 4.0);
    watching = 1'b1;
    rst_n = 1'b0;
    resets++;

    for (int index = 0; index < Resets; index++) begin
      release_reset();

      // moments of the next assertion: at the edge where done rises, in the search,
      // in the wait, after done, and anywhere
      at_edge = 1'b0;
      case (index % 6)
        0: begin
          edges = SearchCycles;
          at_edge = 1'b1;
          resets_at_done++;
        end
        1: edges = draw(WaitCycles, SearchCycles - 1);
        2: begin
          edges = draw(WaitCycles + 1, SearchCycles - 1);
          at_edge = 1'b1;
        end
        3: edges = draw(0, WaitCycles - 1);
        4: edges = draw(SearchCycles, SearchCycles + 30);
        default: begin
          edges = draw(0, SearchCycles + 20);
          at_edge = (edges > 0) && draw(0, 1);
        end
      endcase
      if (edges >= WaitCycles && edges < SearchCycles) resets_mid_search++;
      run_edges(edges, at_edge);
      assert_reset(at_edge);
    end

    // a last clean search to its end
    release_reset();
    run_edges(SearchCycles + 5, 1'b0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", reset_failures);
    $display("resets = %0d", resets);
    $display("resets_mid_search = %0d", resets_mid_search);
    $display("resets_at_done = %0d", resets_at_done);
    $display("resets_at_edge = %0d", resets_at_edge);
    $finish;
  end

endmodule
