// pll_sync: two-flop synchroniser, W bits wide, clocked on clk's rising edge (NEG = 0) or falling edge (NEG = 1),
// asynchronous clear. Each bit is synchronised on its own: a multi-bit value must change one bit at a time
// (Gray code) for the pair of samples to stay consistent. Kept as a cell of its own so that a bench can put a
// metastability model of it in its place (tests/rtl/pll_sync_meta.sv) without touching the logic around it.
`default_nettype none

module pll_sync #(
  parameter int W   = 1,
  parameter bit NEG = 1'b0
) (
  input  wire logic         clk,
  input  wire logic         rst_n,
  input  wire logic [W-1:0] d,
  output logic      [W-1:0] q
);
  logic [W-1:0] s1;

  generate
    if (NEG) begin : g_neg
      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
          s1 <= '0;
          q  <= '0;
        end else begin
          s1 <= d;
          q  <= s1;
        end
    end else begin : g_pos
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
          s1 <= '0;
          q  <= '0;
        end else begin
          s1 <= d;
          q  <= s1;
        end
    end
  endgenerate
endmodule

`default_nettype wire
