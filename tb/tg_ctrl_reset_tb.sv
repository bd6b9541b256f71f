// ----------------------------------------------------------------------------
// tg_ctrl_reset_tb.sv : outputs known after START from an unknown state
// ----------------------------------------------------------------------------
`timescale 1ns/10ps

module tg_ctrl_reset_tb;

    localparam int CYCLES = 64;

    localparam logic [31:0] MODE_INIT   = {4{8'b00_01_10_11}};
    localparam logic [15:0] PCONST_INIT = 16'hA5A5;

    `include "tg_tb_common.svh"
    `include "tg_tb_probes.svh"

    // ------------------------------------------------------------------------
    // Output sampling
    // ------------------------------------------------------------------------

    localparam int PORTS = 24;

    string names [PORTS] = '{"busy", "cal_done", "interval", "rd_row", "rd_en", "wr_row", "wr_en", "wr_sel",
                             "wdata_q", "clk_dout", "clk_wb", "wb_sel", "mon_clear", "mon_arm",
                             "rd_row_d", "rd_en_d", "wr_row_d", "wr_en_d", "wr_sel_d", "row_load",
                             "data_load", "wb_load", "dout", "trip"};
    logic [15:0] unknown [PORTS];
    bit          sampling;
    bit          dout_valid;

    function automatic logic [15:0] unknown_bits(input logic [15:0] value, input int width);
        logic [15:0] bits;
        bits = '0;
        for (int i = 0; i < width; i++) bits[i] = (value[i] !== 1'b0 && value[i] !== 1'b1);
        return bits;
    endfunction

    task automatic sample();
        logic [15:0] found [PORTS];
        found[0]  = unknown_bits(busy, 1);
        found[1]  = unknown_bits(cal_done, 1);
        found[2]  = unknown_bits(interval, 16);
        found[3]  = unknown_bits(rd_row, 4);
        found[4]  = unknown_bits(rd_en, 1);
        found[5]  = unknown_bits(wr_row, 4);
        found[6]  = unknown_bits(wr_en, 1);
        found[7]  = unknown_bits(wr_sel, 1);
        found[8]  = unknown_bits(wdata_q, 16);
        found[9]  = unknown_bits(clk_dout, 1);
        found[10] = unknown_bits(clk_wb, 1);
        found[11] = unknown_bits(wb_sel, 1);
        found[12] = unknown_bits(mon_clear, 1);
        found[13] = unknown_bits(mon_arm, 1);
        found[14] = unknown_bits(model.pair.rd_row_d, 4);
        found[15] = unknown_bits(model.pair.rd_en_d, 1);
        found[16] = unknown_bits(model.pair.wr_row_d, 4);
        found[17] = unknown_bits(model.pair.wr_en_d, 1);
        found[18] = unknown_bits(model.pair.wr_sel_d, 1);
        found[19] = unknown_bits(model.pair.row_load, 1);
        found[20] = unknown_bits(model.pair.data_load, 1);
        found[21] = unknown_bits(model.pair.wb_load, 1);
        found[22] = dout_valid ? unknown_bits(dout, 16) : 16'd0;
        found[23] = unknown_bits(model.trip, 1);
        for (int port = 0; port < PORTS; port++) unknown[port] |= found[port];
    endtask

    // Sampling in both clock phases catches a gated clock whose latch is
    // still unknown, which shows only while clk is high.
    always @(clk) begin
        #1;
        if (sampling) sample();
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // DOUT must be known after a read of a row written since START. A row
    // never written holds no defined word, so its read is not judged.
    bit written [16];
    bit read_written;

    always @(negedge clk)
        if (sampling) begin
            if (wr_en === 1'b1 && wr_sel === 1'b0) written[wr_row] = 1'b1;
            if (rd_en === 1'b1 && wr_sel === 1'b0) read_written = written[rd_row];
        end

    always @(posedge clk_dout) dout_valid <= #1 read_written;

    initial begin
        int count;

        step();
        start = 1'b1;
        repeat (2) step();
        start    = 1'b0;
        sampling = 1'b1;

        // a write and a read after START, then idle and random requests
        wen   = 1'b1;
        addr  = 4'd5;
        wdata = 16'h1234;
        step();
        wen = 1'b0;
        ren = 1'b1;
        step();
        ren = 1'b0;
        repeat (CYCLES) begin
            ren   = $urandom % 2;
            wen   = $urandom % 4 == 0;
            addr  = $urandom;
            wdata = $urandom;
            step();
        end

        count = 0;
        for (int port = 0; port < PORTS; port++) begin
            count += $countones(unknown[port]);
            if (unknown[port] != 0) $display("unknown: %s bits %b", names[port], unknown[port]);
        end
        $display("unknown_outputs = %0d", count);
        if (count > 0) $fatal(1, "outputs unknown after START");
        $finish;
    end

endmodule
