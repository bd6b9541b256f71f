// ----------------------------------------------------------------------------
// tg_ifreg_model.sv : behaviour of the interface registers for logic benches
// ----------------------------------------------------------------------------
`timescale 1ns/10ps

module tg_ifreg_model (
    input  logic        clk,
    input  logic [3:0]  rd_row_d,
    input  logic        rd_en_d,
    input  logic [3:0]  wr_row_d,
    input  logic        wr_en_d,
    input  logic        wr_sel_d,
    input  logic        row_load,
    input  logic        data_load,
    input  logic        wb_load,
    input  logic [15:0] wdata,
    output logic [3:0]  rd_row,
    output logic        rd_en,
    output logic [3:0]  wr_row,
    output logic        wr_en,
    output logic        wr_sel,
    output logic [15:0] wdata_q,
    output logic        clk_dout,
    output logic        clk_wb,
    output logic        wb_sel
);

    logic row_enable;
    logic data_enable;
    logic dout_enable;
    logic wb_enable;
    logic clk_row;
    logic clk_data;

    // Register outputs change 0.1 ns after the edge, like the transistor
    // registers, so the gate latches and the testbench see the old state.

    // request registers, every edge
    always_ff @(posedge clk) begin
        rd_en  <= #0.1 rd_en_d;
        rd_row <= #0.1 rd_row_d;
        wr_en  <= #0.1 wr_en_d;
        wr_sel <= #0.1 wr_sel_d;
    end

    // clock-gate latches, open while clk is low
    always_latch
        if (!clk) begin
            row_enable  = row_load;
            data_enable = data_load;
            dout_enable = rd_en & ~wr_sel;
            wb_enable   = wb_load;
        end

    assign clk_row  = clk & row_enable;
    assign clk_data = clk & data_enable;
    assign clk_dout = clk & dout_enable;
    assign clk_wb   = clk & wb_enable;

    // write row and write data, loaded through their gates
    always_ff @(posedge clk_row)
        wr_row <= #0.1 wr_row_d;

    always_ff @(posedge clk_data)
        wdata_q <= #0.1 wdata;

    // wb_sel latch, open while clk is low
    always_latch
        if (!clk) wb_sel = wb_load & ~wr_sel;

endmodule

// ----------------------------------------------------------------------------
// Controller with the interface registers of the macro top
// ----------------------------------------------------------------------------
module tg_ctrl_with_ifreg (
    input  logic        clk,
    input  logic        start,
    input  logic        ren,
    input  logic        wen,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        trip,
    output logic        busy,
    output logic        cal_done,
    output logic [15:0] interval,
    output logic [3:0]  rd_row,
    output logic        rd_en,
    output logic [3:0]  wr_row,
    output logic        wr_en,
    output logic        wr_sel,
    output logic [15:0] wdata_q,
    output logic        clk_dout,
    output logic        clk_wb,
    output logic        wb_sel,
    output logic        mon_clear,
    output logic        mon_arm
);

    wire  [3:0]  rd_row_d;
    wire         rd_en_d;
    wire  [3:0]  wr_row_d;
    wire         wr_en_d;
    wire         wr_sel_d;
    wire         row_load;
    wire         data_load;
    wire         wb_load;

    tg_ctrl dut (
        .clk(clk), .start(start), .ren(ren), .wen(wen), .addr(addr), .trip(trip),
        .busy(busy), .cal_done(cal_done), .interval(interval), .rd_row_d(rd_row_d), .rd_en_d(rd_en_d),
        .wr_row_d(wr_row_d), .wr_en_d(wr_en_d), .wr_sel_d(wr_sel_d), .row_load(row_load),
        .data_load(data_load), .wb_load(wb_load), .mon_clear(mon_clear), .mon_arm(mon_arm)
    );

    tg_ifreg_model ifreg (
        .clk(clk), .rd_row_d(rd_row_d), .rd_en_d(rd_en_d), .wr_row_d(wr_row_d), .wr_en_d(wr_en_d),
        .wr_sel_d(wr_sel_d), .row_load(row_load), .data_load(data_load), .wb_load(wb_load),
        .wdata(wdata), .rd_row(rd_row), .rd_en(rd_en), .wr_row(wr_row), .wr_en(wr_en), .wr_sel(wr_sel),
        .wdata_q(wdata_q), .clk_dout(clk_dout), .clk_wb(clk_wb), .wb_sel(wb_sel)
    );

endmodule
