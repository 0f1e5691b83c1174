// Simulation model of rtl/pll_sync.sv with a randomised first stage (metastability), for the cocotb bench only.
// Same module name and ports as the product cell; the bench's "meta" build compiles this file in its place.
// A bit of d that changed less than T_SETUP before the sampling edge, or changes less than T_HOLD after it, is
// captured as a seeded random 0 or 1 (the first flop resolving either way); the second flop then passes it on.
// Seed: plusarg +sync_seed=N (default 1). Times in ns: the bench builds with a 1 ns / 1 ps timescale.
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
  localparam realtime T_SETUP = 0.150;  // ns
  localparam realtime T_HOLD  = 0.050;  // ns

  logic [W-1:0] s1;
  logic [W-1:0] d_old;
  realtime      t_chg [W];
  realtime      t_edge;
  integer       seed;
  integer       flips;   // first-stage captures that were randomised (visible to the bench)

  initial begin
    if (!$value$plusargs("sync_seed=%d", seed)) seed = 1;
    t_edge = -1.0e9;
    flips  = 0;
    for (int i = 0; i < W; i++) t_chg[i] = -1.0e9;
    d_old = '0;
  end

  wire sample_edge = NEG ? ~clk : clk;

  // a change of d: note its time; inside the hold window of the last edge, the captured bit is random
  always @(d) begin
    for (int i = 0; i < W; i++)
      if (d[i] !== d_old[i]) begin
        t_chg[i] = $realtime;
        if (rst_n && ($realtime - t_edge) < T_HOLD) begin
          s1[i] = $random(seed) & 1;
          flips = flips + 1;
        end
      end
    d_old = d;
  end

  always @(posedge sample_edge or negedge rst_n)
    if (!rst_n) begin
      s1 <= '0;
      q  <= '0;
    end else begin
      t_edge = $realtime;
      q <= s1;
      for (int i = 0; i < W; i++)
        if (($realtime - t_chg[i]) < T_SETUP) begin
          s1[i] <= $random(seed) & 1;
          flips = flips + 1;
        end else begin
          s1[i] <= d[i];
        end
    end
endmodule

`default_nettype wire
