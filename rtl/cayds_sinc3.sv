// Sinc3 decimator by 500: D at 1 MHz in, 28-bit two's-complement words at 2 kHz out.
module cayds_sinc3 #(
  parameter int R = 500,              // decimation ratio (OSR)
  parameter int W = 28                // 500^3 < 2^27: +-R^3 fits, wraps cancel
) (
  input  logic         clk,           // modulator clock, 1 MHz
  input  logic         rst_n,         // asynchronous, active low
  input  logic         d,             // decision: 1 is +1, 0 is -1
  output logic [W-1:0] word,          // R^3 * mean of +-1 over the last 3R-2 inputs, weighted
  output logic         valid          // one clk high with each new word
);
  localparam int CW = $clog2(R);

  logic [W-1:0]  i1, i2, i3;          // integrators at fclk
  logic [W-1:0]  c1, c2, c3;          // comb delays, written at fclk/R
  logic [CW-1:0] cnt;                 // phase of the decimation

  wire [W-1:0] x    = d ? W'(1) : {W{1'b1}};
  wire [W-1:0] y1   = i3 - c1;
  wire [W-1:0] y2   = y1 - c2;
  wire [W-1:0] y3   = y2 - c3;
  wire         last = (cnt == CW'(R - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      i1 <= '0; i2 <= '0; i3 <= '0;
      c1 <= '0; c2 <= '0; c3 <= '0;
      cnt <= '0; word <= '0; valid <= 1'b0;
    end else begin
      i1 <= i1 + x;                   // integrators
      i2 <= i2 + i1;
      i3 <= i3 + i2;
      cnt <= last ? '0 : cnt + 1'b1;
      valid <= last;
      if (last) begin                 // combs at the output rate
        c1 <= i3;
        c2 <= y1;
        c3 <= y2;
        word <= y3;
      end
    end
  end
endmodule
