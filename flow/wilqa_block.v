// =============================================================================
// wilqa_block.v : counter and capture register on every row cell
// =============================================================================

module wilqa_block #(
  parameter WIDTH   = 16,
  parameter TG_BITS = 3
) (
  input  wire             clk,
  input  wire             en,
  input  wire             clr,
  input  wire             cap,
  output wire [WIDTH-1:0] count,
  output wire [WIDTH-1:0] held
);

  // ---------------------------------------------------------------------------
  // Counter
  // ---------------------------------------------------------------------------

  // Bit k toggles at activity 2^-k, so the busy low bits take the
  // transmission-gate flip-flop and the rest the gated one.
  wire [WIDTH-1:0] next = clr ? {WIDTH{1'b0}} : (en ? count + 1'b1 : count);

  genvar k;
  generate
    for (k = 0; k < WIDTH; k = k + 1) begin : counter_bit
      if (k < TG_BITS) begin : tg
        tgdff_1 u_ff (.D(next[k]), .CK(clk), .Q(count[k]));
      end else begin : gated
        gdff_1 u_ff (.D(next[k]), .CK(clk), .Q(count[k]));
      end
    end
  endgenerate

  // ---------------------------------------------------------------------------
  // Capture register
  // ---------------------------------------------------------------------------

  // glatn_1 is open while clk is low and glatp_1 while it is high, so each
  // pair samples on the rising edge.
  wire [WIDTH-1:0] load = cap ? count : held;
  wire [WIDTH-1:0] master;

  generate
    for (k = 0; k < WIDTH; k = k + 1) begin : capture_bit
      glatn_1 u_master (.D(load[k]),   .CK(clk), .Q(master[k]));
      glatp_1 u_slave  (.D(master[k]), .CK(clk), .Q(held[k]));
    end
  endgenerate

endmodule
