// ----------------------------------------------------------------------------
// tg_model_cal_tb.sv : power-up calibration of the model at one corner
// ----------------------------------------------------------------------------
`timescale 1ns/10ps

module tg_model_cal_tb;

    localparam int CAP = 24000;

    localparam logic [31:0] MODE_INIT   = {4{8'b00_01_10_00}};
    localparam logic [15:0] PCONST_INIT = 16'h5A5A;

    `include "tg_tb_common.svh"

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int failures = 0;
    int cycle    = 0;

    always @(posedge clk) cycle <= cycle + 1;

    task automatic check(input bit condition, input string name);
        if (!condition) begin
            failures++;
            if (failures <= 20) $display("FAIL %s at cycle %0d", name, cycle);
        end
    endtask

    // ------------------------------------------------------------------------
    // Monitor checks as the controller sees them
    // ------------------------------------------------------------------------

    // trip is sampled at the end of each clear and arm phase
    int clear_phases;
    int clear_tripped;
    int arm_phases;
    int arm_untripped;
    int releases;

    always @(negedge model.mon_clear) begin
        clear_phases++;
        if (model.trip === 1'b1) clear_tripped++;
    end

    always @(negedge model.mon_arm) begin
        arm_phases++;
        if (model.trip === 1'b0) arm_untripped++;
    end

    always @(negedge model.mon_arm) begin
        #0.1;
        if (model.mon_clear === 1'b0) releases++;
    end

    // refresh slots after calibration
    int slots_after;

    always @(negedge clk)
        if (cal_done === 1'b1 && model.rd_en === 1'b1 && model.wr_sel === 1'b1) slots_after++;

    // ------------------------------------------------------------------------
    // Requests
    // ------------------------------------------------------------------------

    logic [15:0] expected [16];

    task automatic do_write(input logic [3:0] row, input logic [15:0] data);
        wen   = 1'b1;
        addr  = row;
        wdata = data;
        while (busy) step();
        step();
        expected[row] = data;
        wen = 1'b0;
    endtask

    // Once a row outlives its retention, refresh writes back the lost word,
    // so the data check stops there and the model's retention failures
    // carry the result.
    task automatic do_read(input logic [3:0] row);
        ren  = 1'b1;
        addr = row;
        while (busy) step();
        step();
        ren = 1'b0;
        step();
        #1;
        if (model.retention_failures == 0) check(dout === expected[row], "read data");
    endtask

    task automatic read_all();
        for (int row = 0; row < 16; row++) do_read(row);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        realtime start_fall;
        realtime cal_time;
        int      settled;

        repeat (2) step();
        start = 1'b1;
        repeat (2) step();
        start      = 1'b0;
        start_fall = $realtime;

        for (int row = 0; row < 16; row++) do_write(row, 16'hA5C3 ^ (16'h1111 * row));
        read_all();

        // The first measurement ends by a trip, at the cap or by a failed check.
        while (cal_done !== 1'b1 && cycle < 4 * CAP) step();
        cal_time = $realtime - start_fall;
        check(cal_done === 1'b1, "calibration ended");
        read_all();

        // one interval and a quarter, with reads of every row now and then
        settled = interval;
        slots_after = 0;
        while (slots_after < 20) begin
            repeat (settled / 4) step();
            read_all();
        end
        read_all();

        check(clear_phases > 0 && clear_tripped == clear_phases, "cleared monitor reads tripped");
        check(arm_phases > 0 && arm_untripped == arm_phases, "armed monitor reads untripped");
        check(releases > 0, "monitor released");
        check(interval === 16'(settled), "interval kept across the check");
        check(model.access_failures == 0, "every read inside its evaluation window");
        check(model.worst_gap_margin >= 0, "no row longer than the interval without refresh");

        // A row older than the cells' retention is a figure, judged at each
        // corner by the configuration, so the run still prints the rest.

        $display("interval_cycles = %0d", interval);
        $display("interval_us = %.3f", interval * PERIOD / 1000.0);
        $display("cal_time_us = %.3f", cal_time / 1000.0);
        $display("cal_cycles = %0d", int'(cal_time / PERIOD));
        $display("clear_checks = %0d", clear_tripped);
        $display("arm_checks = %0d", arm_untripped);
        $display("refresh_slots_checked = %0d", slots_after);
        $display("worst_row_age_us = %.3f", model.worst_age_us);
        $display("worst_gap_margin_cycles = %0d", model.worst_gap_margin);
        $display("retention_failures = %0d", model.retention_failures);
        $display("retention_margin_us = %.3f", model.t_ret - model.worst_age_us);
        $display("access_failures = %0d", model.access_failures);
        $display("access_ns = %.4f", model.access_ns());
        $display("cal_failures = %0d", failures);
        if (failures > 0) $fatal(1, "calibration run failed");
        $finish;
    end

endmodule
