// Feedback cycle count, carried into the reference domain as a Gray code
module snalp_fb_counter #(
  parameter int unsigned WIDTH = 16
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             fb,
  output logic [WIDTH-1:0] count
);

  // fb domain
  logic             fb_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;

  snalp_reset_sync fb_reset (
    .clk       (fb),
    .rst_n     (rst_n),
    .rst_sync_n(fb_rst_n)
  );

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Synchroniser on the falling edge. In lock the fb edge lands within a few tens of ps of
  // the reference's rising edge, so a rising-edge sample would catch the Gray count mid-step
  // and read 63 or 65 in a window.
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Gray to binary
  logic [WIDTH-1:0] decoded;

  always_comb begin
    for (int i = 0; i < int'(WIDTH); i++) decoded[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else        count <= decoded;
  end

endmodule
