// ----------------------------------------------------------------------------
// tg_tb_common.svh : the macro model, its pins and clock, for the benches
// ----------------------------------------------------------------------------
// The including bench declares MODE_INIT and PCONST_INIT before the include.

    localparam real PERIOD = 5.0;

    logic        clk    = 1'b0;
    logic        start  = 1'b0;
    logic        ren    = 1'b0;
    logic        wen    = 1'b0;
    logic [3:0]  addr   = 4'd0;
    logic [15:0] wdata  = 16'd0;
    logic [31:0] mode   = MODE_INIT;
    logic [15:0] pconst = PCONST_INIT;

    wire         busy;
    wire         cal_done;
    wire  [15:0] interval;
    wire  [15:0] dout;

    tg_model model (
        .clk(clk), .addr(addr), .wdata(wdata), .ren(ren), .wen(wen), .start(start), .mode(mode),
        .pconst(pconst), .dout(dout), .cal_done(cal_done), .busy(busy), .interval(interval)
    );

    always #(PERIOD / 2) clk = ~clk;

    // one clock edge, then 1 ns for the outputs to settle
    task automatic step();
        @(posedge clk);
        #1;
    endtask
