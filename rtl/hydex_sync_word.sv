// Word crossing by a held copy, a toggled load strobe and a returned acknowledge.
module hydex_sync_word #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  output logic             src_done,    // src_data has reached the destination
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic             dst_load     // one cycle, as dst_data changes
);

  // SOURCE
  logic [WIDTH-1:0] held;
  logic             request, acknowledge_sync, busy;

  assign busy = request != acknowledge_sync;
  assign src_done = !busy && src_data == held;

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      held    <= RESET;
      request <= 1'b0;
    end else if (!busy && src_data != held) begin
      held    <= src_data;
      request <= !request;
    end
  end

  // DESTINATION
  // The destination may be reset alone, so it also loads once after its own reset.
  logic request_sync, acknowledge, primed;

  hydex_sync request_sync_stage (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .d     (request),
    .q     (request_sync)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data    <= RESET;
      dst_load    <= 1'b0;
      acknowledge <= 1'b0;
      primed      <= 1'b0;
    end else if (request_sync != acknowledge || !primed) begin
      dst_data    <= held;
      dst_load    <= 1'b1;
      acknowledge <= request_sync;
      primed      <= 1'b1;
    end else begin
      dst_load <= 1'b0;
    end
  end

  hydex_sync acknowledge_sync_stage (
    .clk   (src_clk),
    .rst_n (src_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_sync)
  );

endmodule
