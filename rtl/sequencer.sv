`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] ftw,
    output logic [12:0] therm,
    output logic        sign
);

  localparam logic [15:0] START = 16'h1000;

  // tuning word
  logic [15:0] ftw_q, word;
  logic        armed;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ftw_q <= '0;
      armed <= 1'b0;
    end else begin
      ftw_q <= ftw;
      armed <= 1'b1;
    end

  // a changed word restarts the phase at a sixteenth of a turn, so a retuned
  // lo samples the same odd multiples of 22.5 degrees as after reset
  wire reload = !armed || ftw_q != word;

  // low half and its carry
  logic [7:0] low;
  logic       carry, reload_d, low_valid;
  logic [7:0] word_high;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word      <= '0;
      low       <= START[7:0];
      carry     <= 1'b0;
      reload_d  <= 1'b1;
      word_high <= '0;
      low_valid <= 1'b0;
    end else begin
      word <= ftw_q;
      if (reload)
        {carry, low} <= {1'b0, START[7:0]};
      else
        {carry, low} <= low + word[7:0];
      reload_d  <= reload;
      word_high <= word[15:8];
      low_valid <= armed;
    end

  // high half, one cycle behind
  logic [7:0] high, low_d;
  logic       phase_valid;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      high        <= START[15:8];
      low_d       <= START[7:0];
      phase_valid <= 1'b0;
    end else begin
      high        <= reload_d ? START[15:8] : high + word_high + carry;
      low_d       <= low;
      phase_valid <= low_valid;
    end

  wire [15:0] phase = {high, low_d};

  // quarter-wave table of round(13 sin), held as the index at which each step
  // of the 256 entries begins
  function automatic logic [7:0] step(input int line);
    case (line)
       0: step = 8'd6;
       1: step = 8'd19;
       2: step = 8'd32;
       3: step = 8'd44;
       4: step = 8'd58;
       5: step = 8'd71;
       6: step = 8'd85;
       7: step = 8'd100;
       8: step = 8'd116;
       9: step = 8'd134;
      10: step = 8'd153;
      11: step = 8'd177;
      12: step = 8'd211;
      default: step = 8'd255;
    endcase
  endfunction

  wire [7:0] index = phase[14] ? ~phase[13:6] : phase[13:6];

  logic [7:0]  index_q;
  logic        sign_table, table_valid;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      index_q     <= '0;
      sign_table  <= 1'b0;
      table_valid <= 1'b0;
    end else begin
      index_q     <= index;
      sign_table  <= phase[15];
      table_valid <= phase_valid;
    end

  // thermometer lines
  logic [12:0] lines;
  logic        sign_lines;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lines      <= '0;
      sign_lines <= 1'b0;
    end else begin
      for (int line = 0; line < 13; line++)
        lines[line] <= table_valid && index_q >= step(line);
      sign_lines <= table_valid && sign_table;
    end

  // launched on the falling edge, half a period ahead of the channel's
  // retiming flip-flops
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      therm <= '0;
      sign  <= 1'b0;
    end else begin
      therm <= lines;
      sign  <= sign_lines;
    end

endmodule
