// Self-checking bench of cayds_sinc3: words against the Python twin, unknown outputs after reset.
`timescale 1ns / 1ps
module tb_cayds_sinc3;
  localparam int  R     = 500;
  localparam int  W     = 28;
  localparam int  NMAX  = 1 << 19;         // bits a segment
  localparam int  WATCH = 3 * R + 20;      // clocks watched after a release: three words
  localparam real T     = 1000.0;          // 1 MHz, ns

  logic         clk = 1'b0;
  logic         rst_n = 1'b1;
  logic         d = 1'bx;                  // unknown until the first segment
  logic [W-1:0] word;
  logic         valid;

  cayds_sinc3 #(.R(R), .W(W)) dut (.clk, .rst_n, .d, .word, .valid);

  always #(T / 2) clk = ~clk;

  logic         bits [NMAX];
  logic [W-1:0] expect_w [NMAX / R + 1];
  int nbits, nexp, got;                    // this segment
  int mismatches = 0, unknowns = 0, watch = 0, shown = 0;
  int seed = 1;                            // fixed

  function automatic int load_bits(input string path);
    int fd, v, n;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open %s", path);
    n = 0;
    while ($fscanf(fd, "%d", v) == 1) begin
      if (n == NMAX) $fatal(1, "tb: more than %0d bits in %s", NMAX, path);
      if (v != 0 && v != 1) $fatal(1, "tb: bit %0d of %s is %0d", n, path, v);
      bits[n] = v[0];
      n++;
    end
    $fclose(fd);
    return n;
  endfunction

  function automatic int load_words(input string path);
    int fd, n;
    logic [W-1:0] v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open %s", path);
    n = 0;
    while ($fscanf(fd, "%h", v) == 1) begin
      if (n > NMAX / R) $fatal(1, "tb: too many words in %s", path);
      expect_w[n] = v;
      n++;
    end
    $fclose(fd);
    return n;
  endfunction

  function automatic int count_xz(input logic [W:0] v);
    int n = 0;
    for (int i = 0; i <= W; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  // outputs after the last rise, read at the fall
  task automatic observe();
    if (watch > 0) begin
      unknowns += count_xz({valid, word});
      watch--;
    end
    if (valid === 1'b1) begin
      if (got >= nexp) mismatches++;       // extra word
      else if (word !== expect_w[got]) begin
        mismatches++;
        if (shown < 5) begin
          $display("tb: word %0d is %h, twin %h", got, word, expect_w[got]);
          shown++;
        end
      end
      got++;
    end
  endtask

  // reset off the clock edges, d unknown then random, released at a fall
  task automatic reset_pulse(input int clocks);
    #(T / 8) rst_n = 1'b0;
    d = 1'bx;
    #(T / 8) unknowns += count_xz({valid, word});
    watch = clocks + WATCH;
    for (int k = 0; k < clocks; k++) begin
      @(negedge clk);
      observe();
      d = $random(seed);
    end
    rst_n = 1'b1;
  endtask

  task automatic run_segment(input string bits_path, input string words_path,
                             output int n_bits, output int n_words);
    nbits = load_bits(bits_path);
    nexp  = load_words(words_path);
    got   = 0;
    reset_pulse(3);
    for (int k = 0; k < nbits; k++) begin
      d = bits[k];
      @(negedge clk);
      observe();
    end
    if (got < nexp) mismatches += nexp - got;   // words never produced
    n_bits  = nbits;
    n_words = nexp;
  endtask

  initial begin
    string pa, wa, pb, wb;
    int na, ma, nb, mb;
    if (!$value$plusargs("bits_a=%s", pa) || !$value$plusargs("words_a=%s", wa) ||
        !$value$plusargs("bits_b=%s", pb) || !$value$plusargs("words_b=%s", wb))
      $fatal(1, "tb: need +bits_a= +words_a= +bits_b= +words_b=");
    nexp = 0;
    got  = 0;
    repeat (20) @(negedge clk);            // registers unknown, d unknown
    run_segment(pa, wa, na, ma);           // first reset from unknown state
    run_segment(pb, wb, nb, mb);           // reset mid-stream, mid-frame
    $display("tb bits_a = %0d", na);
    $display("tb words_a = %0d", ma);
    $display("tb bits_b = %0d", nb);
    $display("tb words_b = %0d", mb);
    $display("tb mismatches = %0d", mismatches);
    $display("tb reset_unknowns = %0d", unknowns);
    $display("tb done = 1");
    $finish;
  end
endmodule
