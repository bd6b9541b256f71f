// ----------------------------------------------------------------------------
// tg_ctrl.sv : request, refresh and calibration controller
// ----------------------------------------------------------------------------

module tg_ctrl (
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

    localparam logic [12:0] PRESET      = 13'd200;
    localparam logic [12:0] CEILING     = 13'd4096;
    localparam logic [12:0] RAISE_LIMIT = 13'd4088;

    // ------------------------------------------------------------------------
    // Declarations
    // ------------------------------------------------------------------------

    logic        slot;
    logic        accept_read;
    logic        accept_write;
    logic        control_change;
    logic        wb_load;

    logic [3:0]  pending_row;
    logic        wb_valid;

    logic [8:0]  countdown;
    logic [8:0]  countdown_next;
    logic [8:0]  countdown_load;
    logic        slot_due;
    logic        load_countdown;

    logic [3:0]  fraction;
    logic [3:0]  fraction_sum;
    logic        fraction_carry;
    logic        long_spacing;
    logic        burst;
    logic        burst_next;
    logic        burst_start;

    logic [12:0] interval_value;

    logic        trip_meta;
    logic        trip_sync;
    logic [17:0] cycles;
    logic        measuring;
    logic        phase_done;
    logic        measure_done;
    logic        restart_cycles;
    logic        monitor_change;
    logic        reached_interval;
    logic        reached_margin;
    logic        low_match;
    logic        full_match;
    logic        saturated;
    logic        long_enough;
    logic        accept;
    logic        fail;
    logic        lower;
    logic        raise;
    logic        load_interval;
    logic [12:0] capped_count;

    logic        clk_late;
    logic        clk_control;
    logic        clk_rows;
    logic        clk_data;
    logic        clk_schedule;
    logic        clk_countdown;
    logic        clk_interval;
    logic        clk_monitor;
    logic        clk_cycles_mid;
    logic        clk_cycles_high;

    // ------------------------------------------------------------------------
    // Late clock
    // ------------------------------------------------------------------------

    // The trip synchronizer and the counter LSBs feed gated registers. Their
    // clock passes a gate that is always on, so it is delayed like the gated
    // clocks, and the gated registers keep their hold margin.
    sg13g2_lgcp_1 late_gate (.GCLK(clk_late), .CLK(clk), .GATE(1'b1));

    // ------------------------------------------------------------------------
    // Requests
    // ------------------------------------------------------------------------

    // busy registered for this edge marks it as a slot edge
    assign slot         = busy & ~start;
    assign accept_write = wen & ~busy & ~start;
    assign accept_read  = ren & ~wen & ~busy & ~start;

    always_ff @(posedge clk) begin
        rd_en  <= slot | accept_read;
        rd_row <= busy ? pending_row + 4'd1 : addr;
    end

    // slot and write flags, clocked only around a slot or a write
    assign control_change = start | slot_due | busy | wr_en | wb_load | accept_write;

    sg13g2_lgcp_1 control_gate (.GCLK(clk_control), .CLK(clk), .GATE(control_change));

    always_ff @(posedge clk_control) begin
        busy    <= start | (~busy & slot_due);
        wr_en   <= slot ? wb_valid : accept_write;
        wr_sel  <= slot;
        wb_load <= slot | (accept_write & (addr == pending_row));
    end

    // write row and data
    sg13g2_lgcp_1 rows_gate (.GCLK(clk_rows), .CLK(clk), .GATE(slot | accept_write | start));

    always_ff @(posedge clk_rows)
        wr_row <= busy ? pending_row : addr;

    sg13g2_lgcp_1 data_gate (.GCLK(clk_data), .CLK(clk), .GATE(accept_write | start));

    always_ff @(posedge clk_data)
        wdata_q <= wdata;

    // ------------------------------------------------------------------------
    // Array clocks
    // ------------------------------------------------------------------------

    // The enables come from registers only, so they settle early in the
    // high phase, long before the clock-gate latch opens.
    sg13g2_lgcp_1 dout_gate (.GCLK(clk_dout), .CLK(clk), .GATE(rd_en & ~wr_sel));
    sg13g2_lgcp_1 wb_gate   (.GCLK(clk_wb),   .CLK(clk), .GATE(wb_load));

    // A merge can follow a capture at the next edge, so wb_sel changes in the
    // low phase, through a latch, and never next to a clk_wb edge.
    sg13g2_dllrq_1 wb_select (.Q(wb_sel), .D(wb_load & ~wr_sel), .GATE_N(clk), .RESET_B(1'b1));

    // ------------------------------------------------------------------------
    // Refresh pointer and slot spacing
    // ------------------------------------------------------------------------

    // A fraction of I/16 is carried from slot to slot, and a carry stretches
    // the next spacing by one cycle. The fraction register counts the slots of
    // a catch-up burst.
    assign {fraction_carry, fraction_sum} = fraction + (burst ? 4'd1 : interval_value[3:0]);
    assign burst_next = ~start & (burst_start | (burst & ~(slot & fraction_carry)));

    sg13g2_lgcp_1 schedule_gate (.GCLK(clk_schedule), .CLK(clk), .GATE(slot | burst_start | start));

    always_ff @(posedge clk_schedule) begin
        if (start)
            pending_row <= 4'd15;
        else if (slot)
            pending_row <= pending_row + 4'd1;
        wb_valid     <= ~start & (wb_valid | slot);
        fraction     <= (start | burst_start) ? 4'd0 : fraction_sum;
        long_spacing <= ~start & ~burst_start & ~burst & fraction_carry;
        burst        <= burst_next;
    end

    // countdown, upper bits stepped only on a borrow or a load
    assign load_countdown = slot | burst_start;
    assign countdown_load = burst_next ? 9'd2 : interval_value[12:4];
    assign countdown_next = load_countdown ? countdown_load : countdown - 9'd1;
    assign slot_due       = long_spacing ? (countdown == 9'd1) : (countdown == 9'd2);

    always_ff @(posedge clk_late)
        countdown[1:0] <= countdown_next[1:0];

    sg13g2_lgcp_1 countdown_gate (.GCLK(clk_countdown), .CLK(clk),
                                  .GATE(load_countdown | (countdown[1:0] == 2'd0)));

    always_ff @(posedge clk_countdown)
        countdown[8:2] <= load_countdown ? countdown_load[8:2] : countdown[8:2] - 7'd1;

    // ------------------------------------------------------------------------
    // Monitor sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_late) begin
        trip_meta <= trip;
        trip_sync <= trip_meta;
    end

    assign measuring      = ~mon_clear & ~mon_arm;
    assign phase_done     = (mon_clear | mon_arm) & cycles[2];
    assign measure_done   = measuring & (trip_sync | (&cycles));
    assign restart_cycles = start | phase_done | measure_done;

    // The sequence and its flags change only between phases and at the two
    // matches, so their clock is off for most of a measurement.
    assign monitor_change = start | ~measuring | measure_done | full_match | (reached_interval & low_match);

    sg13g2_lgcp_1 monitor_gate (.GCLK(clk_monitor), .CLK(clk), .GATE(monitor_change));

    always_ff @(posedge clk_monitor) begin
        if (start) begin
            mon_clear <= 1'b1;
            mon_arm   <= 1'b0;
        end else if (mon_clear) begin
            mon_clear <= ~(phase_done & trip_sync);
            mon_arm   <= phase_done & trip_sync;
        end else if (mon_arm) begin
            mon_clear <= phase_done & trip_sync;
            mon_arm   <= ~phase_done;
        end else begin
            mon_clear <= measure_done;
            mon_arm   <= 1'b0;
        end
    end

    // cycle counter, prescaled in three groups
    always_ff @(posedge clk_late)
        cycles[1:0] <= restart_cycles ? {1'b0, ~start} : cycles[1:0] + 2'd1;

    sg13g2_lgcp_1 cycles_mid_gate (.GCLK(clk_cycles_mid), .CLK(clk),
                                   .GATE(restart_cycles | (&cycles[1:0])));

    always_ff @(posedge clk_cycles_mid)
        cycles[5:2] <= restart_cycles ? 4'd0 : cycles[5:2] + 4'd1;

    sg13g2_lgcp_1 cycles_high_gate (.GCLK(clk_cycles_high), .CLK(clk),
                                    .GATE(restart_cycles | (&cycles[5:0])));

    always_ff @(posedge clk_cycles_high)
        cycles[17:6] <= restart_cycles ? 12'd0 : cycles[17:6] + 12'd1;

    // ------------------------------------------------------------------------
    // Count against the interval
    // ------------------------------------------------------------------------

    // The count passes every value, so equality flags replace a subtractor.
    // The margin flag is set at the first low match after the interval, which
    // is exactly the interval plus 8.
    assign low_match   = cycles[2:0] == interval_value[2:0];
    assign full_match  = low_match & (cycles[12:3] == interval_value[12:3]);
    assign saturated   = |cycles[17:12];
    assign long_enough = |cycles[17:6];

    always_ff @(posedge clk_monitor) begin
        reached_interval <= measuring & (reached_interval | full_match);
        reached_margin   <= measuring & (reached_margin | (reached_interval & low_match));
    end

    assign accept = ~start & measuring & trip_sync & long_enough;
    assign fail   = ~start & ((mon_clear & phase_done & ~trip_sync)
                            | (mon_arm & phase_done & trip_sync)
                            | (measure_done & ~(trip_sync & long_enough)));

    assign lower = ~reached_interval & ~full_match;
    assign raise = saturated ? (interval_value <= RAISE_LIMIT)
                             : (reached_margin | (reached_interval & low_match));

    assign capped_count = saturated ? CEILING : {1'b0, cycles[11:0]};
    assign burst_start  = (accept & lower) | (fail & (interval_value > PRESET));

    // ------------------------------------------------------------------------
    // Interval and calibration flag
    // ------------------------------------------------------------------------

    assign load_interval = start | fail | (accept & (lower | raise));

    sg13g2_lgcp_1 interval_gate (.GCLK(clk_interval), .CLK(clk), .GATE(load_interval));

    always_ff @(posedge clk_interval)
        interval_value <= (start | fail) ? PRESET : capped_count;

    always_ff @(posedge clk_monitor)
        cal_done <= ~start & (cal_done | accept | fail);

    assign interval = {3'd0, interval_value};

endmodule
