`timescale 1ns/1ps
// Reset test of hydex_ctrl: every output bit must be known from reset on.
module tb_reset;

  logic        ref_d = 1'b0, fb = 1'b0, pclk = 1'b0, presetn = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;
  logic        wide = 1'b0, sample = 1'b0;
  logic [31:0] prdata;
  logic        pready, en, hold, preset, div_rst, lock;
  logic [4:0]  band, trim;
  logic [2:0]  icp;
  logic [1:0]  tap;
  logic [5:0]  code;
  logic [3:0]  p;

  hydex_ctrl dut (.*);

  // CLOCKS
  // fb runs apart from the reference, at about ratio 24.9, as a free-running divider would.
  always #4.0 ref_d = !ref_d;
  always #4.013 fb = !fb;
  always #5.0 pclk = !pclk;

  // OUTPUT WORD
  localparam int WIDTH = 32 + 1 + 1 + 5 + 3 + 1 + 1 + 2 + 6 + 5 + 4 + 1 + 1;

  logic [WIDTH-1:0] outputs, unknown;

  assign outputs = {prdata, pready, en, band, icp, hold, preset, tap, code, trim, p, div_rst, lock};

  // Every bit that is x or z at any check from 1 ns after reset is applied
  logic checking = 1'b0;

  initial unknown = '0;

  always begin
    #1.7;
    if (checking)
      for (int n = 0; n < WIDTH; n++)
        if ($isunknown(outputs[n]))
          unknown[n] = 1'b1;
  end

  // APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data; penable <= 1'b0;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address; penable <= 1'b0;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // SEQUENCE
  initial begin
    #1 presetn = 1'b0;
    #1 checking = 1'b1;
    #200 presetn = 1'b1;

    // Enable low
    #2000;
    apb_read(8'h0C);
    apb_read(8'h00);

    // Enable high, through start and into the search, with reads of every register
    apb_write(8'h00, 32'h0000_0007);
    #4000;
    for (int a = 0; a <= 8'h24; a += 4)
      apb_read(8'(a));
    #4000;

    $display("unknown_bits = %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
