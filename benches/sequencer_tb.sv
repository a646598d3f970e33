`timescale 1ns / 1ps

module sequencer_tb;

  localparam int LATENCY = 4;
  localparam int SHOWN = 20;
  localparam int RETUNE_RUN = 4560;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] ftw = '0;
  logic [12:0] therm;
  logic        sign;

  sequencer dut (
      .clk  (clk),
      .rst_n(rst_n),
      .ftw  (ftw),
      .therm(therm),
      .sign (sign)
  );

  // vectors, one entry per clock cycle
  bit        row_rst_n[$];
  bit [15:0] row_ftw  [$];
  bit [13:0] row_out  [$];

  task automatic load(input string path);
    int fd, fields, number, rst_value, word, sign_value;
    string text, extra;
    logic [12:0] lines;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    number = 0;
    while ($fgets(text, fd) != 0) begin
      number++;
      if (text.len() == 0 || text[0] == "#" || text == "\n") continue;
      extra = "";
      fields = $sscanf(text, "%d %d %b %d %s", rst_value, word, lines, sign_value, extra);
      if (fields != 4 || extra != "" || rst_value < 0 || rst_value > 1 || word < 0
          || word > 65535 || sign_value < 0 || sign_value > 1 || $isunknown(lines)
          || (lines & (lines + 13'd1)) != 0)
        $fatal(1, "%s, line %0d: not a vector: %s", path, number, text);
      row_rst_n.push_back(rst_value[0]);
      row_ftw.push_back(word[15:0]);
      row_out.push_back({lines, sign_value[0]});
    end
    $fclose(fd);
  endtask

  // rows past the end hold the last one
  function automatic bit in_reset(input int cycle);
    if (cycle < 0) return 1'b1;
    if (cycle >= row_rst_n.size()) return !row_rst_n[row_rst_n.size()-1];
    return !row_rst_n[cycle];
  endfunction

  // a reset asserted while a row is in the pipeline flushes it, so the
  // outputs stay 0 instead
  function automatic bit [13:0] expected(input int cycle);
    for (int back = 0; back <= LATENCY; back++)
      if (in_reset(cycle - back)) return '0;
    return row_out[cycle-LATENCY];
  endfunction

  // first row of 8192 after exactly RETUNE_RUN cycles of 4443 out of reset
  function automatic int find_retune();
    // declared here, because Icarus 13 crashes on a variable declared inside
    // a loop of an automatic function
    bit found;
    for (int row = RETUNE_RUN + 1; row < row_ftw.size(); row++) begin
      found = row_rst_n[row] && row_ftw[row] == 16'd8192 && !row_rst_n[row-RETUNE_RUN-1];
      for (int back = 1; back <= RETUNE_RUN && found; back++)
        found = row_rst_n[row-back] && row_ftw[row-back] == 16'd4443;
      if (found) return row;
    end
    return -1;
  endfunction

  // codes 5, 12, 12, 5 on the positive half-wave, then on the negative one
  function automatic bit [13:0] retune_output(input int step);
    bit [12:0] lines;
    lines = (step % 4 == 0 || step % 4 == 3) ? 13'h001f : 13'h0fff;
    return {lines, step >= 4 ? 1'b1 : 1'b0};
  endfunction

  initial begin
    string path;
    int count, failures, compared, shown, retune, step;
    logic [13:0] held, now, last;
    bit [13:0] want, pattern;
    bit bad;

    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
    load(path);
    count = row_ftw.size();
    if (count == 0) $fatal(1, "%s holds no vectors", path);
    if (row_rst_n[0]) $fatal(1, "the vectors must start in reset");

    retune = find_retune();
    failures = 0;
    if (retune < 0) begin
      $display("error: the vectors hold no change from 4443 to 8192 after %0d cycles", RETUNE_RUN);
      failures++;
    end

    // inputs 1 ns before the rising edge, the outputs sampled 1 ns after each
    // edge; across the rising edge they must hold the last sample's value
    compared = 0;
    shown    = 0;
    last     = '0;

    // the first row asserts reset after time 0, so that its edge is seen
    #1;
    for (int cycle = 0; cycle < count + LATENCY; cycle++) begin
      rst_n = !in_reset(cycle);
      ftw   = row_ftw[cycle < count ? cycle : count-1];
      #1 clk = 1'b1;
      #1 held = {therm, sign};
      #1.5 clk = 1'b0;
      #1 now = {therm, sign};
      #0.5;

      want = expected(cycle);
      bad  = now !== want || held !== (in_reset(cycle) ? 14'd0 : last);
      last = now;

      step = cycle - LATENCY - retune;
      if (retune >= 0 && step >= 0 && step < 8) begin
        pattern = retune_output(step);
        if (now !== pattern) begin
          $display("retune at row %0d, step %0d: expected therm %b sign %b, got therm %b sign %b",
                   retune, step, pattern[13:1], pattern[0], now[13:1], now[0]);
          bad = 1'b1;
        end
      end

      if (bad && shown < SHOWN) begin
        $display("cycle %0d (row %0d, ftw %0d): expected therm %b sign %b, got therm %b sign %b, before the falling edge %b %b",
                 cycle, cycle - LATENCY, cycle >= LATENCY ? row_ftw[cycle-LATENCY] : row_ftw[0],
                 want[13:1], want[0], now[13:1], now[0], held[13:1], held[0]);
        shown++;
      end
      failures += bad;
      compared++;
    end

    if (retune >= 0) $display("retune from 4443 to 8192 checked at row %0d", retune);
    $display("failures = %0d", failures);
    $display("compared = %0d", compared);
    $finish;
  end

endmodule
