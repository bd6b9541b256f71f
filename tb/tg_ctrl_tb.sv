// ----------------------------------------------------------------------------
// tg_ctrl_tb.sv : self-checking testbench of the controller in the model
// ----------------------------------------------------------------------------
`timescale 1ns/10ps

module tg_ctrl_tb;

    localparam int  PRESET   = 200;
    localparam int  CAP      = 24000;
    localparam int  FLOOR    = 64;
    localparam int  MARGIN   = 8;

    // a catch-up burst and the cycles before it starts
    localparam int  BURST_CYCLES = 36;

    // DOUT is checked this long after the edge that follows a read
    localparam real DOUT_SAMPLE  = 2.0;

    typedef enum int {CLEAR, ARM, MEASURE, UNKNOWN} phase_t;
    typedef enum int {TRIP_AFTER, TRIP_AT_ONCE, TRIP_NEVER, TRIP_CHATTER} round_t;

    // ------------------------------------------------------------------------
    // Macro model
    // ------------------------------------------------------------------------

    localparam logic [31:0] MODE_INIT   = 32'h0000_0000;
    localparam logic [15:0] PCONST_INIT = 16'h0000;

    `include "tg_tb_common.svh"

    // The checks below watch the controller's outputs inside the model.
    `include "tg_tb_probes.svh"
    wire  [15:0] write_back = model.write_back;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int failures = 0;
    int jitter_failures = 0;
    int start_failures = 0;
    int mode_failures = 0;
    bit verbose  = $test$plusargs("verbose");
    int cycle    = 0;
    bit armed;

    always @(posedge clk) cycle <= cycle + 1;

    // A round that never ends would hang the sequence, so the run is capped.
    localparam int TIMEOUT = 2_000_000;

    always @(posedge clk)
        if (cycle == TIMEOUT) begin
            $display("FAIL sequence still running after %0d cycles", TIMEOUT);
            $display("failures = %0d", failures + 1);
            $fatal(1, "controller bench timed out");
        end

    task automatic check(input bit condition, input string name);
        if (!condition) begin
            failures++;
            if (name.substr(0, 2) == "(d)") jitter_failures++;
            if (name.substr(0, 2) == "(e)") start_failures++;
            if (name.substr(0, 2) == "(h)") mode_failures++;
            if (failures <= 40)
                $display("FAIL %s at cycle %0d (%0t)", name, cycle, $time);
        end
    endtask

    task automatic steps(input int count);
        repeat (count) step();
    endtask

    // wb_sel must not move near a clk_wb edge
    realtime wb_sel_moved = 0.0;

    always @(wb_sel) wb_sel_moved = $realtime;

    always @(posedge clk_wb) begin
        realtime rise;
        rise = $realtime;
        check(rise - wb_sel_moved > 0.5, "wb_sel stable before clk_wb");
        #0.5 check(wb_sel_moved < rise, "wb_sel stable after clk_wb");
    end

    // ------------------------------------------------------------------------
    // Reference data and refresh gaps
    // ------------------------------------------------------------------------

    logic [15:0] expected [16];
    bit          loaded [16];
    int          last_write [16];
    int          gap_interval [16];
    bit          gap_lowered [16];
    int          worst_gap_margin = 1 << 30;

    function automatic int gap_allowance(input int row);
        int allowance;
        allowance = (gap_interval[row] > interval) ? gap_interval[row] : int'(interval);
        if (gap_lowered[row]) allowance += BURST_CYCLES;
        return allowance;
    endfunction

    task automatic restore(input int row);
        last_write[row]   = cycle;
        gap_interval[row] = interval;
        gap_lowered[row]  = 1'b0;
    endtask

    task automatic check_gap(input int row, input string name);
        int margin;
        if (!loaded[row]) return;
        margin = gap_allowance(row) - (cycle - last_write[row]);
        if (margin < worst_gap_margin) worst_gap_margin = margin;
        check(margin >= 0, name);
    endtask

    // Tracking restarts at START's fall, because START restarts the refresh
    // pointer like a power-up.
    task automatic restart_tracking();
        for (int row = 0; row < 16; row++) restore(row);
    endtask

    logic [15:0] interval_before = PRESET;

    always @(negedge clk) begin
        if (interval < interval_before)
            for (int row = 0; row < 16; row++) gap_lowered[row] = 1'b1;
        interval_before = interval;
    end

    // ------------------------------------------------------------------------
    // Slot observer
    // ------------------------------------------------------------------------

    bit start_at_edge;
    bit busy_before;
    bit first_slot_pending;
    int last_slot_cycle = -1;
    int last_slot_row;
    int burst_run;
    int burst_base;
    int restart_base = -1;
    int bursts;
    int interval_seen = PRESET;
    int normal_slots;
    int slot_history [17];
    int burst_spacing_errors;

    always @(posedge clk) start_at_edge <= start;

    always @(negedge clk) begin
        bit slot_now;
        int spacing;
        int sum;

        slot_now = rd_en & wr_sel;

        // A lowering during a burst restarts it when the next slot is still
        // two edges away, and the restarted burst counts 16 slots from there.
        if (interval < interval_seen && burst_run > 0) restart_base = burst_run;
        interval_seen = interval;

        if (!armed)
            ;
        else if (start_at_edge)
            check(busy === 1'b1, "busy high during START");
        else
            check(busy_before === slot_now, "busy ahead of every slot");

        if (slot_now) begin
            if (first_slot_pending) begin
                check(rd_row === 4'd0 && wr_en === 1'b0, "(e) first slot reads row 0 and writes nothing");
                first_slot_pending = 1'b0;
            end else begin
                check(rd_row === 4'(last_slot_row + 1), "slot row sequence");
                check(wr_en === 1'b1 && wr_row === 4'(rd_row - 1), "slot writes back the previous row");
                check(loaded[wr_row] === 1'b0 || write_back === expected[wr_row], "write-back data");
                check_gap(wr_row, "(f) refresh gap");
                restore(wr_row);
            end

            spacing = cycle - last_slot_cycle;
            if (last_slot_cycle >= 0) begin
                check(spacing >= 2, "slots at least two edges apart");
                if (spacing == 2) begin
                    if (burst_run == 0) bursts++;
                    if (restart_base >= 0) begin
                        bursts++;
                        burst_base = restart_base;
                    end
                    burst_run++;
                    normal_slots = 0;
                end else begin
                    if (verbose && burst_run > 0)
                        $display("burst at cycle %0d: run %0d base %0d", cycle, burst_run, burst_base);
                    if (burst_run > 0)
                        check(burst_run - burst_base == 15 || burst_run - burst_base == 16,
                              "burst of 16 slots two edges apart");
                    burst_run  = 0;
                    burst_base = 0;
                    normal_slots++;
                end
            end
            restart_base = -1;

            for (int i = 16; i > 0; i--) slot_history[i] = slot_history[i - 1];
            slot_history[0] = cycle;
            if (normal_slots > 17) begin
                sum = slot_history[0] - slot_history[16];
                check(sum == interval, "16 slots per interval");
                check(spacing == interval / 16 || spacing == (interval + 15) / 16, "slot spacing floor or ceiling");
            end

            last_slot_cycle = cycle;
            last_slot_row   = rd_row;
        end

        busy_before = busy;
    end

    // any change of interval restarts the spacing check
    always @(interval) normal_slots = 0;

    // ------------------------------------------------------------------------
    // DOUT clock and read data
    // ------------------------------------------------------------------------

    bit          read_due [4];
    logic [15:0] read_value [4];
    bit          dout_pulsed;
    bit          user_read_before;

    always @(posedge clk_dout) dout_pulsed = 1'b1;

    always @(negedge clk) begin
        if (armed) check(dout_pulsed == user_read_before, "clk_dout only after user reads");
        dout_pulsed      = 1'b0;
        user_read_before = rd_en & ~wr_sel;
    end

    always @(posedge clk) begin
        #(DOUT_SAMPLE);
        if (read_due[cycle % 4]) begin
            check(dout === read_value[cycle % 4], "read data");
            read_due[cycle % 4] = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // User requests
    // ------------------------------------------------------------------------

    int holds;

    task automatic do_write(input logic [3:0] row, input logic [15:0] data, input bit with_read = 1'b0);
        wen   = 1'b1;
        ren   = with_read;
        addr  = row;
        wdata = data;
        while (busy) begin
            step();
            holds++;
        end
        step();
        check(wr_en === 1'b1 && wr_sel === 1'b0 && wr_row === row && rd_en === 1'b0, "write accepted");
        check(wdata_q === data, "write data registered");
        expected[row] = data;
        loaded[row]   = 1'b1;
        restore(row);
        wen   = 1'b0;
        ren   = 1'b0;
        wdata = $urandom;
    endtask

    task automatic do_read(input logic [3:0] row);
        ren  = 1'b1;
        wen  = 1'b0;
        addr = row;
        while (busy) begin
            step();
            holds++;
        end
        step();
        check(rd_en === 1'b1 && wr_sel === 1'b0 && rd_row === row && wr_en === 1'b0, "read accepted");
        if (loaded[row]) begin
            read_due[(cycle + 1) % 4]   = 1'b1;
            read_value[(cycle + 1) % 4] = expected[row];
        end
        ren = 1'b0;
    endtask

    // Random traffic runs until the flag drops. Reads and writes come back to
    // back or with idle cycles, and every one is held through busy.
    bit traffic_on;

    task automatic traffic();
        int choice;
        while (traffic_on) begin
            choice = $urandom % 10;
            if (choice < 4)
                do_write($urandom, $urandom, choice == 0);
            else if (choice < 9)
                do_read($urandom);
            else
                steps(1 + $urandom % 3);
        end
    endtask

    // ------------------------------------------------------------------------
    // Monitor rounds
    // ------------------------------------------------------------------------

    // Each arm takes the next round from the queue, or trips after
    // default_count, and sets the model's trip time before the release. The
    // clear and arm faults hold while their flag is set.
    int     round_kind [$];
    int     round_count [$];
    round_t default_kind  = TRIP_AFTER;
    int     default_count = 1601;
    bit     clear_broken;
    bit     arm_broken;
    bit     stuck_low;

    round_t kind_now;
    int     count_now;
    round_t kind_next;
    int     count_next;
    bit     next_queued;
    int     since_release;
    phase_t phase_before = UNKNOWN;
    int     releases;
    int     rounds_ended;
    int     expected_interval = PRESET;
    int     expected_bursts;
    int     measure_length;
    int     release_cycle;
    int     cal_done_cycle;

    always @(posedge cal_done) begin
        #0.5;
        cal_done_cycle = cycle;
    end

    function automatic phase_t phase_of();
        if (mon_clear === 1'b1 && mon_arm === 1'b0) return CLEAR;
        if (mon_clear === 1'b0 && mon_arm === 1'b1) return ARM;
        if (mon_clear === 1'b0 && mon_arm === 1'b0) return MEASURE;
        return UNKNOWN;
    endfunction

    function automatic bit chatter(input int n);
        return (n >= 5 && n < 7) || (n >= 10 && n < 12) || n >= 300;
    endfunction

    // reference rule for one finished round
    task automatic expect_round(input bit failed, input int count);
        int capped;
        int previous;
        previous = expected_interval;
        capped   = (count < CAP) ? count : CAP;
        if (failed || capped < FLOOR) begin
            expected_interval = PRESET;
            if (PRESET < previous) expected_bursts++;
        end else begin
            if (capped < previous) begin
                expected_interval = capped;
                expected_bursts++;
            end else if (capped >= previous + MARGIN) begin
                expected_interval = capped;
            end
        end
        check(interval === 16'(expected_interval), "interval after a round");
        check(cal_done === 1'b1, "cal_done after a round");
    endtask

    // A trip half a cycle before the edge that is count cycles after the
    // release is synchronized at that edge less two, so the measurement ends
    // at exactly count.
    function automatic real trip_us(input round_t kind, input int count);
        case (kind)
            TRIP_AFTER:   return (count - 2.5) * PERIOD / 1000.0;
            TRIP_AT_ONCE: return 0.0;
            default:      return 1.0e6;
        endcase
    endfunction

    always @(negedge clk) begin
        phase_t phase;
        phase = phase_of();

        model.monitor_clear_fault = clear_broken;
        model.monitor_arm_fault   = arm_broken;
        model.monitor_stuck_low   = stuck_low;

        if (phase == ARM && phase_before != ARM) begin
            next_queued = round_kind.size() > 0;
            if (next_queued) begin
                kind_next  = round_t'(round_kind.pop_front());
                count_next = round_count.pop_front();
            end else begin
                kind_next  = default_kind;
                count_next = default_count;
            end
            model.t_trip = trip_us(kind_next, count_next);
        end

        // a failed arm check gives the round back
        if (phase == CLEAR && phase_before == ARM && next_queued) begin
            round_kind.push_front(kind_next);
            round_count.push_front(count_next);
        end

        if (phase == MEASURE) begin
            if (phase_before == ARM) begin
                since_release = 0;
                release_cycle = cycle;
                releases++;
                kind_now  = kind_next;
                count_now = count_next;
            end
            since_release++;
        end
        model.monitor_force  = (phase == MEASURE && kind_now == TRIP_CHATTER && !stuck_low);
        model.monitor_forced = chatter(since_release);

        // A measurement lasts as many cycles as its count, and one that sees no
        // trip ends at the cap.
        if (!start_at_edge && phase == CLEAR && phase_before == MEASURE) begin
            int count;
            count = (kind_now == TRIP_NEVER || stuck_low) ? CAP : count_now;
            measure_length = since_release;
            if (verbose)
                $display("round %0d: kind %0d count %0d length %0d interval %0d",
                         rounds_ended, kind_now, count_now, measure_length, interval);
            if (kind_now == TRIP_AFTER || kind_now == TRIP_NEVER || stuck_low)
                check(measure_length == ((count < CAP) ? count : CAP), "measurement ends at the trip or the cap");
            expect_round(!stuck_low && (kind_now == TRIP_AT_ONCE || kind_now == TRIP_CHATTER), count);
            rounds_ended++;
        end
        if (!start_at_edge && phase == CLEAR && phase_before == ARM) begin
            expect_round(1'b1, 0);
            rounds_ended++;
        end

        phase_before = phase;
    end

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic do_start(input int length);
        start = 1'b1;
        ren   = 1'b0;
        wen   = 1'b0;
        steps(2);
        armed = 1'b1;
        steps(length - 2);
        start              = 1'b0;
        first_slot_pending = 1'b1;
        expected_interval  = PRESET;
        step();
        restart_tracking();
        check(cal_done === 1'b0, "cal_done low after START");
        check(interval === 16'(PRESET), "preset interval after START");
    endtask

    task automatic run_rounds(input int count);
        int target;
        target     = rounds_ended + count;
        traffic_on = 1'b1;
        fork
            traffic();
            begin
                wait (rounds_ended >= target);
                traffic_on = 1'b0;
            end
        join
    endtask

    task automatic queue_round(input round_t kind, input int count);
        round_kind.push_back(kind);
        round_count.push_back(count);
    endtask

    task automatic fill_array();
        for (int row = 0; row < 16; row++) do_write(row, $urandom);
    endtask

    task automatic read_all();
        for (int row = 0; row < 16; row++) do_read(row);
        steps(2);
    endtask

    // (a) a write refused at slot edge s to the row that s reads
    task automatic write_through_slot();
        logic [15:0] data;
        logic [3:0]  row;
        int          holds_before;
        int          round_start;
        while (!busy) step();
        row          = last_slot_row + 1;
        data         = $urandom;
        holds_before = holds;
        do_write(row, data);
        check(holds == holds_before + 1, "(a) write held exactly one cycle");
        round_start = last_slot_cycle;
        while (last_slot_cycle == round_start) step();
        steps(2);
        do_read(row);
        steps(2);
        check(expected[row] === data, "(a) reference kept");
    endtask

    // (h) one read checked against the prediction of the pins at that read
    function automatic logic [1:0] column_mode(input int column);
        logic [1:0] bits;
        bits = mode[2 * column +: 2];
        return (bits == 2'b11) ? 2'b00 : bits;
    endfunction

    task automatic read_in_mode(input logic [3:0] row);
        logic [15:0] last;
        logic        data;
        logic        guess;
        int          hits_before;
        int          misses_before;
        int          hits_expected;
        int          misses_expected;
        real         energy_before;
        real         energy_expected;
        last            = dout;
        hits_before     = model.hits;
        misses_before   = model.misses;
        energy_before   = model.energy_pj;
        hits_expected   = 0;
        misses_expected = 0;
        energy_expected = model.e_shared;
        for (int column = 0; column < 16; column++) begin
            data = expected[row][column];
            case (column_mode(column))
                2'b01: begin
                    guess = pconst[column];
                    if (guess) energy_expected += (data == guess) ? model.e_const1_hit : model.e_const1_miss;
                    else       energy_expected += (data == guess) ? model.e_const0_hit : model.e_const0_miss;
                end
                2'b10: begin
                    guess = last[column];
                    energy_expected += (data == guess) ? model.e_previous_hit : model.e_previous_miss;
                end
                default: energy_expected += (data == last[column]) ? model.e_every_held : model.e_every_changed;
            endcase
            if (column_mode(column) != 2'b00) begin
                if (data == guess) hits_expected++;
                else misses_expected++;
            end
        end
        do_read(row);
        step();
        #(DOUT_SAMPLE);
        check(dout === expected[row], "(h) stored word after a mode change");
        check(model.hits - hits_before == hits_expected, "(h) predictions that hit follow the pins");
        check(model.misses - misses_before == misses_expected, "(h) predictions that miss follow the pins");
        check(model.energy_pj - energy_before < energy_expected + 1e-6 &&
              model.energy_pj - energy_before > energy_expected - 1e-6, "(h) read energy follows the mode");
    endtask

    // MODE and PCONST change between two reads of the same rows
    task automatic mode_change();
        mode   = {16{2'b01}};
        pconst = 16'hF0F0;
        for (int row = 0; row < 4; row++) read_in_mode(row);
        pconst = 16'h0F0F;
        read_in_mode(4'd3);
        read_in_mode(4'd3);
        mode = {16{2'b10}};
        read_in_mode(4'd3);
        read_in_mode(4'd3);
        read_in_mode(4'd7);
        mode = 32'h0000_0000;
        read_in_mode(4'd7);
        read_in_mode(4'd2);
        mode   = {4{8'b00_01_10_11}};
        pconst = 16'hA5A5;
        for (int row = 15; row >= 0; row--) read_in_mode(row);
        read_in_mode(4'd15);
    endtask

    // waits for the round under way, so that a queued round is the next one
    task automatic finish_round();
        run_rounds(1);
    endtask

    initial begin
        int bursts_before;
        int bursts_after;
        int releases_before;

        for (int row = 0; row < 16; row++) loaded[row] = 1'b0;
        clear_broken = 1'b0;
        arm_broken   = 1'b0;
        stuck_low    = 1'b0;

        // (e) start-up, first slot and a write to row 15 at once
        steps(2);
        do_start(3);
        do_write(4'd15, 16'hA5C3);
        fill_array();
        read_all();

        // (h) mode changes between reads, then every later read in mixed modes
        mode_change();

        // first measurement, accepted
        run_rounds(1);
        check(interval === 16'd1601, "(c) accepted trip sets the interval");
        read_all();

        // (a) three times at the settled interval
        repeat (3) write_through_slot();

        // (d) jitter around 1600
        finish_round();
        queue_round(TRIP_AFTER, 1600);
        queue_round(TRIP_AFTER, 1601);
        queue_round(TRIP_AFTER, 1600);
        bursts_before = bursts;
        run_rounds(1);
        steps(40);
        bursts_after = bursts;
        check(bursts_after - bursts_before <= 1, "(d) one burst at most after the first lowering");
        run_rounds(2);
        steps(40);
        check(bursts == bursts_after, "(d) no burst on jitter");
        check(interval === 16'd1600, "(d) interval kept on jitter");
        finish_round();

        // (c) lower, raise and the edges of the margin
        queue_round(TRIP_AFTER, 500);
        queue_round(TRIP_AFTER, 5000);
        queue_round(TRIP_AFTER, 4100);
        queue_round(TRIP_AFTER, 4095);
        queue_round(TRIP_AFTER, 8000);
        queue_round(TRIP_AFTER, 4087);
        queue_round(TRIP_AFTER, 4095);
        queue_round(TRIP_AFTER, 4102);
        run_rounds(8);
        check(interval === 16'd4095, "(c) raised at exactly the margin");
        queue_round(TRIP_AFTER, 63);
        queue_round(TRIP_AFTER, 64);
        queue_round(TRIP_AFTER, 71);
        queue_round(TRIP_AFTER, 72);
        run_rounds(4);
        check(interval === 16'd72, "(c) shortest intervals");
        write_through_slot();
        read_all();

        // (g) trips just below the cap, at it and past it
        finish_round();
        queue_round(TRIP_AFTER, CAP - 3);
        run_rounds(1);
        check(interval === 16'(CAP - 3), "(g) trip just below the cap sets the trip count");
        queue_round(TRIP_NEVER, 0);
        queue_round(TRIP_AFTER, CAP);
        queue_round(TRIP_AFTER, CAP + 500);
        run_rounds(3);
        check(interval === 16'(CAP - 3), "(g) the cap within the margin keeps the interval");
        write_through_slot();
        read_all();

        // (b) monitor faults return the interval to the preset
        finish_round();
        queue_round(TRIP_AT_ONCE, 0);
        run_rounds(1);
        check(interval === 16'(PRESET), "(b) trip at once keeps the preset");
        queue_round(TRIP_AFTER, 1000);
        queue_round(TRIP_NEVER, 0);
        run_rounds(2);
        check(interval === 16'(CAP), "(g) no trip by the cap sets the cap");
        queue_round(TRIP_AFTER, 900);
        queue_round(TRIP_CHATTER, 0);
        run_rounds(2);
        check(interval === 16'(PRESET), "(b) chatter returns the preset");

        // the clear check after an accepted round fails
        queue_round(TRIP_AFTER, 800);
        releases_before = releases;
        fork
            run_rounds(1);
            begin
                wait (releases > releases_before);
                clear_broken = 1'b1;
            end
        join
        check(interval === 16'd800, "(b) accepted before a failed clear check");
        steps(20);
        expect_round(1'b1, 0);
        steps(20);
        check(interval === 16'(PRESET) && cal_done === 1'b1, "(b) failed clear check returns the preset");

        // the arm check after an accepted round fails
        queue_round(TRIP_AFTER, 700);
        releases_before = releases;
        clear_broken    = 1'b0;
        fork
            run_rounds(1);
            begin
                wait (releases > releases_before);
                arm_broken = 1'b1;
            end
        join
        check(interval === 16'd700, "(b) recovery after a failed clear check");
        run_rounds(1);
        arm_broken = 1'b0;
        check(interval === 16'(PRESET), "(b) failed arm check returns the preset");

        default_count = 1200;
        run_rounds(1);
        read_all();

        // (e) second START on a loaded array, first round fails at once
        do_start(2);
        queue_round(TRIP_AT_ONCE, 0);
        run_rounds(1);
        check(interval === 16'(PRESET) && cal_done === 1'b1, "(b) first round failing keeps the preset");
        read_all();
        do_write(4'd15, 16'h3C5A);
        run_rounds(1);
        read_all();

        // (b) first round with a broken clear check
        clear_broken = 1'b1;
        do_start(2);
        steps(30);
        expect_round(1'b1, 0);
        clear_broken = 1'b0;
        run_rounds(2);
        read_all();

        // (g) no trip in the first measurement, then a trip just below the cap
        do_start(2);
        queue_round(TRIP_NEVER, 0);
        releases_before = releases;
        run_rounds(1);
        check(interval === 16'(CAP) && cal_done === 1'b1, "(g) no trip by the cap after START sets the cap");
        check(cal_done_cycle - release_cycle == CAP, "(g) cal_done rises when the measurement reaches the cap");
        queue_round(TRIP_AFTER, CAP - 3);
        read_all();
        run_rounds(1);
        check(interval === 16'(CAP - 3), "(g) trip just below the cap lowers the interval to the count");
        read_all();

        // (b) comparator stuck low from START
        stuck_low       = 1'b1;
        releases_before = releases;
        do_start(2);
        steps(40);
        check(interval === 16'(PRESET) && cal_done === 1'b1, "(b) stuck-low comparator keeps the preset");
        expect_round(1'b1, 0);
        traffic_on = 1'b1;
        fork
            traffic();
            begin
                steps(400);
                traffic_on = 1'b0;
            end
        join
        check(interval === 16'(PRESET) && releases == releases_before, "(b) stuck-low comparator never released");
        stuck_low = 1'b0;
        run_rounds(1);
        check(interval === 16'd1200, "(b) recovery after a stuck-low comparator");

        // (b) comparator sticks low during a measurement
        releases_before = releases;
        fork
            run_rounds(1);
            begin
                wait (releases > releases_before);
                stuck_low = 1'b1;
            end
        join
        check(interval === 16'(CAP), "(b) stuck low in a measurement reaches the cap");
        steps(20);
        expect_round(1'b1, 0);
        check(interval === 16'(PRESET) && cal_done === 1'b1, "(b) stuck low then fails the clear check");
        read_all();
        stuck_low = 1'b0;
        run_rounds(2);
        read_all();

        // closing checks
        check(bursts == expected_bursts, "bursts match the lowerings");
        for (int row = 0; row < 16; row++) check_gap(row, "(f) refresh gap at the end");

        $display("rounds = %0d, bursts = %0d, holds = %0d, worst gap margin = %0d cycles",
                 rounds_ended, bursts, holds, worst_gap_margin);
        model.print_figures();
        $display("mode_change_failures = %0d", mode_failures);
        $display("jitter_failures = %0d", jitter_failures);
        $display("start_failures = %0d", start_failures);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "controller bench failed");
        $finish;
    end

endmodule
