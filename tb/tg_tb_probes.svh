// ----------------------------------------------------------------------------
// tg_tb_probes.svh : the controller's outputs inside the macro model
// ----------------------------------------------------------------------------
// Included after tg_tb_common.svh.

    wire  [3:0]  rd_row    = model.rd_row;
    wire         rd_en     = model.rd_en;
    wire  [3:0]  wr_row    = model.wr_row;
    wire         wr_en     = model.wr_en;
    wire         wr_sel    = model.wr_sel;
    wire  [15:0] wdata_q   = model.wdata_q;
    wire         clk_dout  = model.clk_dout;
    wire         clk_wb    = model.clk_wb;
    wire         wb_sel    = model.wb_sel;
    wire         mon_clear = model.mon_clear;
    wire         mon_arm   = model.mon_arm;
