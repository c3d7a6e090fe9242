// Logic closed around the real-number model, with its APB clock and bus tasks, for the model's testbenches.

  // SIGNALS
  logic        refin = 0, pclk = 0, presetn = 0;
  logic        psel = 0, penable = 0, pwrite = 0;
  logic [7:0]  paddr = 0;
  logic [31:0] pwdata = 0, prdata;
  logic        pready;
  logic        ref_d, fb, wide, sample;
  logic        en, hold, preset, div_rst, lock;
  logic [4:0]  band, trim;
  logic [2:0]  icp;
  logic [1:0]  tap;
  logic [5:0]  code;
  logic [3:0]  p;
  real         vctrl;

  hydex_ctrl ctrl (
    .ref_d(ref_d), .fb(fb), .pclk(pclk), .presetn(presetn),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .wide(wide), .sample(sample),
    .en(en), .band(band), .icp(icp), .hold(hold), .preset(preset), .tap(tap),
    .code(code), .trim(trim), .p(p), .div_rst(div_rst), .lock(lock)
  );

  hydex_pll_model pll (
    .refin(refin), .en(en), .band(band), .icp(icp), .hold(hold), .preset(preset), .tap(tap),
    .code(code), .trim(trim), .p(p), .div_rst(div_rst),
    .ref_d(ref_d), .fb(fb), .wide(wide), .sample(sample), .vctrl(vctrl)
  );

  // APB CLOCK
  initial begin
    #3.3;
    forever #(PCLK_NS / 2.0) pclk = ~pclk;
  end

  // APB
  task automatic apb_write(logic [7:0] address, logic [31:0] data);
    @(posedge pclk);
    psel <= 1; pwrite <= 1; paddr <= address; pwdata <= data; penable <= 0;
    @(posedge pclk);
    penable <= 1;
    do @(posedge pclk); while (!pready);
    psel <= 0; penable <= 0; pwrite <= 0;
  endtask

  task automatic apb_read(logic [7:0] address, output logic [31:0] data);
    @(posedge pclk);
    psel <= 1; pwrite <= 0; paddr <= address; penable <= 0;
    @(posedge pclk);
    penable <= 1;
    do @(posedge pclk); while (!pready);
    data = prdata;
    psel <= 0; penable <= 0;
  endtask
