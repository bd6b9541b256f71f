// ----------------------------------------------------------------------------
// tg_ctrl.sv : request, refresh and calibration controller
// ----------------------------------------------------------------------------

module tg_ctrl (
    input  logic        clk,
    input  logic        start,
    input  logic        ren,
    input  logic        wen,
    input  logic [3:0]  addr,
    input  logic        trip,
    output logic        busy,
    output logic        cal_done,
    output logic [15:0] interval,
    output logic [3:0]  rd_row_d,
    output logic        rd_en_d,
    output logic [3:0]  wr_row_d,
    output logic        wr_en_d,
    output logic        wr_sel_d,
    output logic        row_load,
    output logic        data_load,
    output logic        wb_load,
    output logic        mon_clear,
    output logic        mon_arm
);

    // The cap is read from this line by a post script, so it stays one
    // integer literal in cycles. The trip counter counts single cycles, so
    // the cap, the floor and the step need no rounding to its units.
    localparam int unsigned CAP_CYCLES = 24000;

    localparam int unsigned PRESET_CYCLES = 200;
    localparam int unsigned FLOOR_CYCLES  = 64;
    localparam int unsigned STEP_CYCLES   = 8;
    localparam int unsigned STEP_BITS     = $clog2(STEP_CYCLES);

    localparam logic [15:0] PRESET = 16'(PRESET_CYCLES);
    localparam logic [15:0] CAP    = 16'(CAP_CYCLES);
    localparam logic [15:0] FLOOR  = 16'(FLOOR_CYCLES);

    // The count reaches the cap before it can wrap, and the margin flags
    // assume a power-of-two step.
    if (CAP_CYCLES > 16'hFFFF || CAP_CYCLES < 2 * FLOOR_CYCLES)
        $error("CAP_CYCLES out of range");
    if (STEP_CYCLES != (1 << STEP_BITS))
        $error("STEP_CYCLES is not a power of two");

    // ------------------------------------------------------------------------
    // Declarations
    // ------------------------------------------------------------------------

    logic        slot;
    logic        accept_read;
    logic        accept_write;
    logic        control_change;

    logic [3:0]  pending_row;
    logic        wb_valid;

    logic [2:0]  phase_gray;
    logic [2:0]  phase;
    logic [2:0]  phase_next;

    logic [8:0]  countdown;
    logic [2:0]  slot_phase;
    logic [11:0] countdown_load;
    logic [11:0] countdown_target;
    logic [2:0]  load_phase;
    logic        slot_due;
    logic        load_countdown;

    logic [3:0]  fraction;
    logic [3:0]  fraction_sum;
    logic        fraction_carry;
    logic        long_spacing;
    logic        burst;
    logic        burst_next;
    logic        burst_start;

    logic [15:0] interval_value;

    logic        trip_meta;
    logic        trip_sync;
    logic [15:0] cycles;
    logic [12:0] cycle_groups;
    logic [2:0]  cycle_phase;
    logic        measuring;
    logic        phase_done;
    logic        at_cap;
    logic        measure_done;
    logic        restart_cycles;
    logic        monitor_change;
    logic        reached_interval;
    logic        reached_margin;
    logic        low_match;
    logic        full_match;
    logic        long_enough;
    logic        accept;
    logic        fail;
    logic        lower;
    logic        raise;
    logic        load_interval;

    logic        clk_late;
    logic        clk_group;
    logic        group_change;
    logic        countdown_mid_change;
    logic        countdown_high_change;
    logic        cycles_mid_change;
    logic        cycles_high_change;
    logic        clk_control;
    logic        clk_countdown_mid;
    logic        clk_countdown_high;
    logic        clk_monitor;
    logic        clk_cycles_mid;
    logic        clk_cycles_high;

    // ------------------------------------------------------------------------
    // Late clock and phase counter
    // ------------------------------------------------------------------------

    // The trip synchronizer and the phase counter feed gated registers. Their
    // clock passes a gate that is always on, so it is delayed like the gated
    // clocks, and the gated registers keep their hold margin.
    sg13g2_lgcp_1 late_gate (.GCLK(clk_late), .CLK(clk), .GATE(1'b1));

    // The phase counter is the only counter clocked at every edge. The
    // countdown and the cycle counter step in groups of eight cycles at a
    // phase of their own, so both stay exact to the cycle. The phase is held
    // in Gray code, so one of its flops toggles at each edge.
    assign phase      = {phase_gray[2], ^phase_gray[2:1], ^phase_gray};
    assign phase_next = start ? 3'd0 : phase + 3'd1;

    always_ff @(posedge clk_late)
        phase_gray <= phase_next ^ (phase_next >> 1);

    // The counters' gates and the monitor's gate hang from one root gate,
    // which opens only at an edge that one of them passes. In a run of reads
    // that is the group edge of the countdown and of the cycle counter, so
    // their clock pins stay quiet at the other edges. The control gate stays
    // on the clock, because its registers feed the interface registers.
    assign group_change = countdown_mid_change | countdown_high_change
                        | monitor_change | cycles_mid_change | cycles_high_change;

    sg13g2_lgcp_1 group_gate (.GCLK(clk_group), .CLK(clk), .GATE(group_change));

    // ------------------------------------------------------------------------
    // Requests
    // ------------------------------------------------------------------------

    // The registers of the read and write ports are the interface registers
    // of the macro top, clocked from the clock buffer of the array. This block
    // gives their D and clock-gate enable inputs, which settle well before
    // the edge that loads them.

    // busy registered for this edge marks it as a slot edge
    assign slot         = busy & ~start;
    assign accept_write = wen & ~busy & ~start;
    assign accept_read  = ren & ~wen & ~busy & ~start;

    // read and write ports
    assign rd_en_d   = slot | accept_read;
    assign rd_row_d  = busy ? pending_row + 4'd1 : addr;
    assign wr_en_d   = slot ? wb_valid : accept_write;
    assign wr_sel_d  = slot;
    assign wr_row_d  = busy ? pending_row : addr;
    assign row_load  = slot | accept_write | start;
    assign data_load = accept_write | start;

    // Slot flag, write-back load and schedule share one gate, which runs only
    // around a slot, a write, a burst start or START. Every register below
    // holds its value at the edges that are not its own.
    assign control_change = start | slot_due | busy | wb_load | accept_write | burst_start;

    sg13g2_lgcp_1 control_gate (.GCLK(clk_control), .CLK(clk), .GATE(control_change));

    always_ff @(posedge clk_control) begin
        busy    <= start | (~busy & slot_due);
        wb_load <= slot | (accept_write & (addr == pending_row));
    end

    // ------------------------------------------------------------------------
    // Refresh pointer and slot spacing
    // ------------------------------------------------------------------------

    // A fraction of I/16 is carried from slot to slot, and a carry stretches
    // the next spacing by one cycle. The fraction register counts the slots of
    // a catch-up burst.
    assign {fraction_carry, fraction_sum} = fraction + (burst ? 4'd1 : interval_value[3:0]);
    assign burst_next = ~start & (burst_start | (burst & ~(slot & fraction_carry)));

    always_ff @(posedge clk_control) begin
        if (start)
            pending_row <= 4'd15;
        else if (slot)
            pending_row <= pending_row + 4'd1;
        wb_valid <= ~start & (wb_valid | slot);
        if (start | burst_start)
            fraction <= 4'd0;
        else if (slot)
            fraction <= fraction_sum;
        burst <= burst_next;
    end

    // countdown in groups of eight cycles
    // slot_due rises countdown_load - 2 cycles after the load, one cycle later
    // after a carry. That cycle is held as whole groups, counted at the wrap
    // of the phase, and the phase within the last group. The phase is masked
    // outside a load so that the adder stays quiet.
    assign load_countdown   = slot | burst_start;
    assign countdown_load   = burst_next ? 12'd2 : interval_value[15:4];
    assign long_spacing     = ~start & ~burst_start & ~burst & fraction_carry;
    assign load_phase       = load_countdown ? phase_next : 3'd0;
    assign countdown_target = countdown_load - 12'd2 + 12'(long_spacing) + 12'(load_phase);
    assign slot_due         = (countdown == 9'd0) & (phase == slot_phase);

    always_ff @(posedge clk_control)
        if (load_countdown)
            slot_phase <= countdown_target[2:0];

    assign countdown_mid_change  = load_countdown | (&phase);
    assign countdown_high_change = load_countdown | ((&phase) & (countdown[2:0] == 3'd0));

    sg13g2_lgcp_1 countdown_mid_gate (.GCLK(clk_countdown_mid), .CLK(clk_group),
                                      .GATE(countdown_mid_change));

    always_ff @(posedge clk_countdown_mid)
        countdown[2:0] <= load_countdown ? countdown_target[5:3] : countdown[2:0] - 3'd1;

    sg13g2_lgcp_1 countdown_high_gate (.GCLK(clk_countdown_high), .CLK(clk_group),
                                       .GATE(countdown_high_change));

    always_ff @(posedge clk_countdown_high)
        countdown[8:3] <= load_countdown ? countdown_target[11:6] : countdown[8:3] - 6'd1;

    // ------------------------------------------------------------------------
    // Monitor sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_late) begin
        trip_meta <= trip;
        trip_sync <= trip_meta;
    end

    // The count rises by one from 1 and restarts at the cap, so the bits that
    // are set in the cap are all set first at the cap itself.
    assign measuring      = ~mon_clear & ~mon_arm;
    assign phase_done     = (mon_clear | mon_arm) & cycles[2];
    assign at_cap         = (cycles & CAP) == CAP;
    assign measure_done   = measuring & (trip_sync | at_cap);
    assign restart_cycles = start | phase_done | measure_done;

    // The sequence and its flags change only between phases, at the match of
    // the interval and at the low matches up to the margin, so their clock is
    // off for most of a measurement.
    assign monitor_change = start | ~measuring | measure_done | full_match
                          | (reached_interval & ~reached_margin & low_match);

    sg13g2_lgcp_1 monitor_gate (.GCLK(clk_monitor), .CLK(clk_group), .GATE(monitor_change));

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

    // cycle counter in groups of eight cycles
    // A restart stores the phase at which the count's three low bits are zero,
    // and the low bits are the phase counted from there. Every restart edge
    // is a monitor edge.
    assign cycles = {cycle_groups, phase - cycle_phase};

    always_ff @(posedge clk_monitor)
        if (restart_cycles)
            cycle_phase <= phase_next - {2'b0, ~start};

    assign cycles_mid_change  = restart_cycles | (&cycles[2:0]);
    assign cycles_high_change = restart_cycles | (&cycles[5:0]);

    sg13g2_lgcp_1 cycles_mid_gate (.GCLK(clk_cycles_mid), .CLK(clk_group),
                                   .GATE(cycles_mid_change));

    always_ff @(posedge clk_cycles_mid)
        cycle_groups[2:0] <= restart_cycles ? 3'd0 : cycle_groups[2:0] + 3'd1;

    sg13g2_lgcp_1 cycles_high_gate (.GCLK(clk_cycles_high), .CLK(clk_group),
                                    .GATE(cycles_high_change));

    always_ff @(posedge clk_cycles_high)
        cycle_groups[12:3] <= restart_cycles ? 10'd0 : cycle_groups[12:3] + 10'd1;

    // ------------------------------------------------------------------------
    // Count against the interval
    // ------------------------------------------------------------------------

    // The count passes every value, so equality flags replace a subtractor.
    // The margin flag is set at the first low match after the interval, which
    // is exactly the interval plus the step.
    assign low_match   = cycles[STEP_BITS-1:0] == interval_value[STEP_BITS-1:0];
    assign full_match  = low_match & (cycles[15:STEP_BITS] == interval_value[15:STEP_BITS]);
    assign long_enough = cycles >= FLOOR;

    always_ff @(posedge clk_monitor) begin
        reached_interval <= measuring & (reached_interval | full_match);
        reached_margin   <= measuring & (reached_margin | (reached_interval & low_match));
    end

    // A measurement that reaches the cap ends like a trip at the cap.
    assign accept = ~start & measure_done & long_enough;
    assign fail   = ~start & ((mon_clear & phase_done & ~trip_sync)
                            | (mon_arm & phase_done & trip_sync)
                            | (measure_done & ~long_enough));

    assign lower = ~reached_interval & ~full_match;
    assign raise = reached_margin | (reached_interval & low_match);

    assign burst_start = (accept & lower) | (fail & (interval_value > PRESET));

    // ------------------------------------------------------------------------
    // Interval and calibration flag
    // ------------------------------------------------------------------------

    // Every load ends a phase or a measurement, so the interval shares the
    // monitor's clock.
    assign load_interval = start | fail | (accept & (lower | raise));

    always_ff @(posedge clk_monitor)
        if (load_interval)
            interval_value <= (start | fail) ? PRESET : cycles;

    always_ff @(posedge clk_monitor)
        cal_done <= ~start & (cal_done | accept | fail);

    assign interval = interval_value;

endmodule
