`timescale 1ns / 1ps

module sequencer_reset;

  localparam int SHOWN = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] ftw;
  logic [12:0] therm;
  logic        sign;

  sequencer dut (
      .clk  (clk),
      .rst_n(rst_n),
      .ftw  (ftw),
      .therm(therm),
      .sign (sign)
  );

  // clock, stopped low on request
  bit clock_on = 1'b1;
  always begin
    #2.5;
    clk = clock_on ? !clk : 1'b0;
  end

  // every output bit of every sample after the first reset
  bit asserted = 1'b0;
  int unknown = 0;
  int sampled = 0;
  int shown = 0;

  task automatic sample();
    logic [13:0] outputs;
    bit bad;

    outputs = {therm, sign};
    bad = 1'b0;
    for (int line = 0; line < 14; line++)
      if ($isunknown(outputs[line]) || (rst_n === 1'b0 && outputs[line])) begin
        unknown++;
        bad = 1'b1;
      end
    sampled++;
    if (bad && shown < SHOWN) begin
      $display("%t: rst_n %b, ftw %h: therm %b sign %b", $realtime, rst_n, ftw, therm, sign);
      shown++;
    end
  endtask

  always @(clk) if (asserted) #1 sample();

  // the reset edge itself must clear the outputs, before any clock edge
  always @(negedge rst_n) begin
    asserted = 1'b1;
    #0.1 sample();
  end

  // fixed seed, so every run drives the same words
  int seed = 7;

  task automatic random_words(input int cycles);
    bit [31:0] word;
    repeat (cycles) begin
      @(posedge clk) #1;
      word = $urandom(seed);
      ftw  = word[15:0];
    end
  endtask

  initial begin
    // inputs unknown, then reset in the clock's high phase
    rst_n = 1'bx;
    ftw   = 'x;
    repeat (6) @(posedge clk);
    #1.3 rst_n = 1'b0;

    // unknown, random and floating words while reset is held
    repeat (8) @(posedge clk);
    random_words(8);
    @(posedge clk) #1 ftw = 'z;
    repeat (2) @(posedge clk);

    // release a nanosecond before a rising edge with a known word
    #1 ftw = 16'd8192;
    @(negedge clk) #1.5 rst_n = 1'b1;
    repeat (40) @(posedge clk);
    random_words(20);

    // reset in the low phase of a running clock, the word unknown
    @(negedge clk) #0.7 begin
      rst_n = 1'b0;
      ftw   = 'x;
    end
    repeat (5) @(posedge clk);
    #1 ftw = 16'd1638;
    @(negedge clk) #1.5 rst_n = 1'b1;
    repeat (40) @(posedge clk);

    // a pulse shorter than the low phase
    @(negedge clk) #0.5 rst_n = 1'b0;
    #0.8 rst_n = 1'b1;
    repeat (20) @(posedge clk);

    // clock stopped low, the word unknown
    @(negedge clk) clock_on = 1'b0;
    #4 begin
      rst_n = 1'b0;
      ftw   = 'x;
    end
    repeat (4) #5 sample();
    ftw = 16'd4443;
    #2 rst_n = 1'b1;
    #3 clock_on = 1'b1;
    repeat (40) @(posedge clk);

    #1 $display("sampled = %0d", sampled);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
