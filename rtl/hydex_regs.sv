// APB register file of the controller, clocked by pclk so that it works without a reference.
module hydex_regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,           // bits 31 to 25 belong to no field
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,

  // settings
  output logic        enable,
  output logic        spread_en,
  output logic        mash_dither,
  output logic        icp_override_en,
  output logic [2:0]  icp_override,
  output logic        band_override_en,
  output logic [4:0]  band_override,
  output logic [4:0]  ratio_int,
  output logic [19:0] ratio_frac,
  output logic [23:0] mon_amp,
  output logic        monitor_toggle,   // flips on every monitor_start written

  // status, from the other clock domains
  input  logic        lock,
  input  logic        lock_lost,
  input  logic        ref_lost,
  input  logic        cal_fail,
  input  logic        monitor_done,
  input  logic        monitor_rail,
  input  logic [4:0]  band,
  input  logic [2:0]  icp,
  input  logic [4:0]  trim,
  input  logic [31:0] mon_i0,
  input  logic [31:0] mon_q0,
  input  logic [31:0] mon_i1,
  input  logic [31:0] mon_q1,
  input  logic [31:0] mon_i2,
  input  logic [31:0] mon_q2
);

  // ADDRESS MAP
  localparam logic [7:0] ADDR_CTRL    = 8'h00;
  localparam logic [7:0] ADDR_RATIO   = 8'h04;
  localparam logic [7:0] ADDR_MON_AMP = 8'h08;
  localparam logic [7:0] ADDR_STATUS  = 8'h0C;
  localparam logic [7:0] ADDR_MON_I0  = 8'h10;
  localparam logic [7:0] ADDR_MON_Q0  = 8'h14;
  localparam logic [7:0] ADDR_MON_I1  = 8'h18;
  localparam logic [7:0] ADDR_MON_Q1  = 8'h1C;
  localparam logic [7:0] ADDR_MON_I2  = 8'h20;
  localparam logic [7:0] ADDR_MON_Q2  = 8'h24;

  assign pready = 1'b1;

  // LEGAL SETTINGS
  // p wraps silently outside the divider's 16 to 31, so a write that could leave that range keeps
  // the last legal value and sets refused. A running modulator adds -3 to +4 to the integer part
  // and the spread lowers the word by up to 0.125 (2^17 units), so the integer part must stay
  // within 19 to 27 over the whole triangle. The tones' peaks are taken as adding, and with the
  // dither at its top (+2991/256 LSB) and the code's rounding a sum of 19 LSB reaches code 63.
  localparam logic [19:0] SPREAD_DEPTH = 20'h20000;
  localparam logic [9:0]  AMPLITUDE_LIMIT = 10'd18;

  function automatic logic ratio_legal(input logic [4:0] whole, input logic [19:0] fraction,
                                       input logic spread);
    if (!spread && fraction == 20'd0)
      return whole >= 5'd16;
    else if (!spread)
      return whole >= 5'd19 && whole <= 5'd27;
    else
      return (whole == 5'd19 && fraction >= SPREAD_DEPTH) || (whole >= 5'd20 && whole <= 5'd27);
  endfunction

  function automatic logic amplitude_legal(input logic [23:0] amplitude);
    return 10'(amplitude[7:0]) + 10'(amplitude[15:8]) + 10'(amplitude[23:16]) <= AMPLITUDE_LIMIT;
  endfunction

  // WRITES
  logic write, ratio_ok, spread_ok, amplitude_ok;

  assign write = psel && penable && pwrite;
  assign ratio_ok = ratio_legal(pwdata[24:20], pwdata[19:0], spread_en);
  assign spread_ok = ratio_legal(ratio_int, ratio_frac, pwdata[1]);
  assign amplitude_ok = amplitude_legal(pwdata[23:0]);

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      enable           <= 1'b0;
      spread_en        <= 1'b1;
      mash_dither      <= 1'b1;
      icp_override_en  <= 1'b0;
      icp_override     <= 3'd3;
      band_override_en <= 1'b0;
      band_override    <= 5'd16;
      ratio_int        <= 5'd25;
      ratio_frac       <= 20'd0;
      mon_amp          <= {8'd2, 8'd3, 8'd7};
    end else if (write) begin
      case (paddr)
        ADDR_CTRL: begin
          enable           <= pwdata[0];
          if (spread_ok)
            spread_en      <= pwdata[1];
          mash_dither      <= pwdata[2];
          icp_override_en  <= pwdata[4];
          icp_override     <= pwdata[7:5];
          band_override_en <= pwdata[8];
          band_override    <= pwdata[13:9];
        end
        ADDR_RATIO: begin
          if (ratio_ok) begin
            ratio_frac <= pwdata[19:0];
            ratio_int  <= pwdata[24:20];
          end
        end
        ADDR_MON_AMP: begin
          if (amplitude_ok)
            mon_amp <= pwdata[23:0];
        end
        default: ;
      endcase
    end
  end

  // REFUSED WRITE FLAG
  // Sticky, cleared by writing 1 to STATUS bit 19. A read leaves it, so polling can't lose it.
  logic refused;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn)
      refused <= 1'b0;
    else if (write && ((paddr == ADDR_CTRL && !spread_ok) || (paddr == ADDR_RATIO && !ratio_ok)
                       || (paddr == ADDR_MON_AMP && !amplitude_ok)))
      refused <= 1'b1;
    else if (write && paddr == ADDR_STATUS && pwdata[19])
      refused <= 1'b0;
  end

  // MONITOR START
  // The toggle rests at 0 while the controller is disabled, so the reference domain sees no
  // stale event when it leaves its reset.
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn)
      monitor_toggle <= 1'b0;
    else if (!enable)
      monitor_toggle <= 1'b0;
    else if (write && paddr == ADDR_CTRL && pwdata[3])
      monitor_toggle <= !monitor_toggle;
  end

  // STATUS SYNCHRONISERS
  logic [18:0] status_async, status;

  assign status_async = {trim, icp, band, monitor_rail, monitor_done, cal_fail, ref_lost,
                         lock_lost, lock};

  hydex_sync #(.WIDTH(19)) status_sync (
    .clk   (pclk),
    .rst_n (presetn),
    .d     (status_async),
    .q     (status)
  );

  // READS
  // Data is taken in the setup phase and held through the access phase. The monitor's
  // accumulators are held values, valid while monitor_done is set.
  logic [31:0] read_value;

  always_comb begin
    case (paddr)
      ADDR_CTRL:    read_value = {18'd0, band_override, band_override_en, icp_override,
                                  icp_override_en, 1'b0, mash_dither, spread_en, enable};
      ADDR_RATIO:   read_value = {7'd0, ratio_int, ratio_frac};
      ADDR_MON_AMP: read_value = {8'd0, mon_amp};
      ADDR_STATUS:  read_value = {12'd0, refused, status};
      ADDR_MON_I0:  read_value = mon_i0;
      ADDR_MON_Q0:  read_value = mon_q0;
      ADDR_MON_I1:  read_value = mon_i1;
      ADDR_MON_Q1:  read_value = mon_q1;
      ADDR_MON_I2:  read_value = mon_i2;
      ADDR_MON_Q2:  read_value = mon_q2;
      default:      read_value = 32'd0;
    endcase
  end

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn)
      prdata <= 32'd0;
    else if (psel && !penable && !pwrite)
      prdata <= read_value;
  end

endmodule
