// ----------------------------------------------------------------------------
// tg_ctrl_cosim.v : synthesized controller behind d_cosim in function runs
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice's Icarus bridge hangs on a port wider than 32 bits, so the outputs
// are split into two ports.
module tg_ctrl_cosim (
    input  wire [8:0]  sense,       // trip, addr[3:0], wen, ren, start, clk
    output wire [17:0] drive,       // mon_arm, mon_clear, loads, write port, read port, cal_done, busy
    output wire [15:0] interval
);

    wire [3:0]  rd_row_d;
    wire [3:0]  wr_row_d;
    wire        busy, cal_done, rd_en_d, wr_en_d, wr_sel_d;
    wire        row_load, data_load, wb_load, mon_clear, mon_arm;

    tg_ctrl ctrl (
        .clk(sense[0]), .start(sense[1]), .ren(sense[2]), .wen(sense[3]), .addr(sense[7:4]), .trip(sense[8]),
        .busy(busy), .cal_done(cal_done), .interval(interval), .rd_row_d(rd_row_d), .rd_en_d(rd_en_d),
        .wr_row_d(wr_row_d), .wr_en_d(wr_en_d), .wr_sel_d(wr_sel_d), .row_load(row_load),
        .data_load(data_load), .wb_load(wb_load), .mon_clear(mon_clear), .mon_arm(mon_arm)
    );

    assign drive = {mon_arm, mon_clear, wb_load, data_load, row_load, wr_sel_d, wr_en_d, wr_row_d,
                    rd_en_d, rd_row_d, cal_done, busy};

endmodule
