`timescale 1ps / 1fs

module model_bench #(
    parameter int STEP_PS = 50
);

  localparam int PERIOD_PS = 5000;
  localparam real CLOCK = 200e6;
  localparam int START_PHASE = 'h1000;
  localparam int MAX_TONES = 8;
  localparam int MAX_WORDS = 256;

  logic clk = 1'b0;
  logic [12:0] therm = '0;
  logic sign = 1'b0;
  real rf = 0.0;
  real baseband;

  channel_model #(.STEP_PS(STEP_PS)) dut (.*);

  always #(PERIOD_PS / 2) clk = ~clk;

  // run plan
  real settle, span, sample;
  int tones, words;
  int tone_harmonic[0:MAX_TONES-1];
  real tone_offset[0:MAX_TONES-1], tone_amplitude[0:MAX_TONES-1];
  int word_list[0:MAX_WORDS-1];

  // the word in play
  int ftw, phase;
  real lo, start;
  bit running = 1'b0, recording = 1'b0;
  int record_file;

  // quarter-wave table of round(13 sin), folded by the two top phase bits
  int table_codes[0:255];
  initial
    for (int index = 0; index < 256; index++)
      table_codes[index] = $rtoi($floor(13.0 * $sin((index + 0.5) / 256.0 * 3.14159265358979323846 / 2.0) + 0.5));

  function automatic int code_of(input int at);
    int index;
    index = (at >> 6) & 'hff;
    if ((at & 'h4000) != 0) index = 255 - index;
    return table_codes[index];
  endfunction

  // sequencer outputs change half a period after the rising edge, as the
  // sequencer launches them
  always @(negedge clk)
    if (running) begin
      therm <= 13'((1 << code_of(phase)) - 1);
      sign <= phase[15];
      phase = (phase + ftw) & 'hffff;
    end

  task automatic read_plan(input string path);
    int file, count;
    string name;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the run plan %s", path);
    tones = 0;
    words = 0;
    forever begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      if (name == "settle") count = $fscanf(file, "%g", settle);
      else if (name == "record") count = $fscanf(file, "%g", span);
      else if (name == "sample") count = $fscanf(file, "%g", sample);
      else if (name == "tone") begin
        if (tones == MAX_TONES) $fatal(1, "more than %0d tones in %s", MAX_TONES, path);
        if ($fscanf(file, "%d %g %g", tone_harmonic[tones], tone_offset[tones], tone_amplitude[tones]) != 3) count = 0;
        tones++;
      end
      else if (name == "word") begin
        if (words == MAX_WORDS) $fatal(1, "more than %0d words in %s", MAX_WORDS, path);
        count = $fscanf(file, "%d", word_list[words]);
        words++;
      end
      else $fatal(1, "unknown entry %s in %s", name, path);
      if (count != 1) $fatal(1, "entry %s in %s is not complete", name, path);
    end
    $fclose(file);
    if (words == 0 || tones == 0) $fatal(1, "the run plan %s has no word or no tone", path);
  endtask

  // tones at the middle of each model step, and the output averaged over each sample
  initial begin
    real now, sum, sample_start;
    int count;
    #(STEP_PS / 2);
    forever begin
      now = $realtime * 1e-12;
      rf = 0.0;
      if (running)
        for (int tone = 0; tone < tones; tone++)
          rf += tone_amplitude[tone] * $sin(2.0 * 3.14159265358979323846
                                            * (tone_harmonic[tone] * lo + tone_offset[tone]) * (now - start));
      if (recording) begin
        if (count == 0) sample_start = now - start;
        sum += baseband;
        count++;
        if (count * STEP_PS * 1e-12 >= sample * (1 - 1e-9)) begin
          $fdisplay(record_file, "%0d %.12e %.9e", ftw, sample_start, sum / count);
          sum = 0.0;
          count = 0;
        end
      end else begin
        sum = 0.0;
        count = 0;
      end
      #(STEP_PS);
    end
  end

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
    dut.load(path);
    if (!$value$plusargs("plan=%s", path)) $fatal(1, "no +plan=FILE");
    read_plan(path);
    if (!$value$plusargs("record=%s", path)) $fatal(1, "no +record=FILE");
    record_file = $fopen(path, "w");
    if (record_file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(record_file, "ftw time baseband");

    // each word starts from reset just after a rising edge, and its first
    // code is taken at the edge after
    for (int word = 0; word < words; word++) begin
      @(posedge clk);
      #1;
      running = 1'b0;
      therm = '0;
      sign = 1'b0;
      dut.clear();
      ftw = word_list[word];
      lo = ftw * CLOCK / 65536.0;
      phase = START_PHASE;
      start = $realtime * 1e-12 - 1e-12;
      running = 1'b1;
      #(settle * 1e12 - 1);
      recording = 1'b1;
      #(span * 1e12);
      recording = 1'b0;
    end
    $fclose(record_file);
    $finish;
  end

endmodule
