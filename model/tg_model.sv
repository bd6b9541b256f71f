// ----------------------------------------------------------------------------
// tg_model.sv : real-number model of the macro
// ----------------------------------------------------------------------------
`timescale 1ns/10ps

module tg_model (
    input  logic        clk,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        ren,
    input  logic        wen,
    input  logic        start,
    input  logic [31:0] mode,
    input  logic [15:0] pconst,
    output logic [15:0] dout,
    output logic        cal_done,
    output logic        busy,
    output logic [15:0] interval
);

    // ------------------------------------------------------------------------
    // Parameters of one corner
    // ------------------------------------------------------------------------

    // Defaults are the block runs at tt. A bench replaces every one of them
    // with +model_params=FILE, which holds "name = value" lines.
    localparam int NAMES = 21;

    real vdd             = 1.20;     // V
    real v_trip          = 0.70;     // V, skewed sense inverter
    real c_bl            = 22.7;     // fF, read line with its wire
    real i_read          = 18.6;     // uA, cell at V_ret over the line's swing
    real t_wordline      = 0.10;     // ns, RWL from 50% to 90%
    real t_sense_latch   = 0.44;     // ns, V_trip on the line to the latch at 50%
    real t_rwl           = 1.07;     // ns, edge to RWL at 50%
    real t_cq            = 0.51;     // ns, edge to DOUT at 50%
    real v_write         = 1.14;     // V, stored high after the write
    real v_ret           = 0.70;     // V, lowest stored high that reads in time
    real t_ret           = 2356.0;   // us, worst cell from v_write to v_ret
    real t_trip          = 1099.0;   // us, release to trip
    real e_shared        = 2.10;     // pJ a read cycle, every block but the columns
    real e_every_held    = 0.0862;   // pJ, precharge-every-read column, DOUT held
    real e_every_changed = 0.1219;   // pJ, precharge-every-read column, DOUT changed
    real e_const0_hit    = 0.0278;   // pJ, predict-constant column, PCONST 0
    real e_const0_miss   = 0.1279;
    real e_const1_hit    = 0.0386;   // pJ, predict-constant column, PCONST 1
    real e_const1_miss   = 0.1158;
    real e_previous_hit  = 0.0152;   // pJ, predict-previous column
    real e_previous_miss = 0.1782;

    string names [NAMES] = '{"vdd", "v_trip", "c_bl", "i_read", "t_sense_latch", "t_rwl", "t_cq",
                             "v_write", "v_ret", "t_ret", "t_trip", "e_shared", "e_every_held",
                             "e_every_changed", "e_const0_hit", "e_const0_miss", "e_const1_hit",
                             "e_const1_miss", "e_previous_hit", "e_previous_miss", "t_wordline"};

    // Icarus compares a string with a literal wrongly in a case, so the
    // parameter is chosen by its index in names.
    task automatic set_parameter(input int index, input real value);
        case (index)
            0 : vdd             = value;
            1 : v_trip          = value;
            2 : c_bl            = value;
            3 : i_read          = value;
            4 : t_sense_latch   = value;
            5 : t_rwl           = value;
            6 : t_cq            = value;
            7 : v_write         = value;
            8 : v_ret           = value;
            9 : t_ret           = value;
            10: t_trip          = value;
            11: e_shared        = value;
            12: e_every_held    = value;
            13: e_every_changed = value;
            14: e_const0_hit    = value;
            15: e_const0_miss   = value;
            16: e_const1_hit    = value;
            17: e_const1_miss   = value;
            18: e_previous_hit  = value;
            19: e_previous_miss = value;
            20: t_wordline      = value;
        endcase
    endtask

    // A file must give every name exactly once, so that no corner runs on a
    // default by mistake.
    // Icarus reads words into vectors only, so each name passes through one.
    task automatic load_parameters(input string path);
        int              handle;
        int              fields;
        int              index;
        bit              given [NAMES];
        string           line;
        string           name;
        reg [8*32-1:0]   name_bits;
        reg [7:0]        equals;
        real             value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "tg_model: cannot open %s", path);
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%s %s %f", name_bits, equals, value);
            if (fields != 3 || equals != "=") $fatal(1, "tg_model: garbled line in %s: %s", path, line);
            name  = $sformatf("%0s", name_bits);
            index = -1;
            for (int i = 0; i < NAMES; i++) if (names[i] == name) index = i;
            if (index < 0) $fatal(1, "tg_model: unknown parameter %s in %s", name, path);
            if (given[index]) $fatal(1, "tg_model: %s given twice in %s", name, path);
            given[index] = 1'b1;
            set_parameter(index, value);
        end
        $fclose(handle);
        for (int i = 0; i < NAMES; i++)
            if (!given[i]) $fatal(1, "tg_model: %s missing from %s", names[i], path);
    endtask

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path)) load_parameters(path);
    end

    // ------------------------------------------------------------------------
    // Read access
    // ------------------------------------------------------------------------

    // RWL rises, the line falls from VDD to the inverter's trip point at the
    // cell's current at V_ret, then the inverter and the latch flip. The cell
    // conducts while RWL is still rising, so half of the rise from 50% to 90%
    // counts, as for a linear ramp.
    function automatic real access_ns();
        return 0.5 * t_wordline + c_bl * (vdd - v_trip) / i_read + t_sense_latch;
    endfunction

    // ------------------------------------------------------------------------
    // Controller and interface registers
    // ------------------------------------------------------------------------

    logic        trip = 1'b0;
    wire  [3:0]  rd_row;
    wire         rd_en;
    wire  [3:0]  wr_row;
    wire         wr_en;
    wire         wr_sel;
    wire  [15:0] wdata_q;
    wire         clk_dout;
    wire         clk_wb;
    wire         wb_sel;
    wire         mon_clear;
    wire         mon_arm;

    tg_ctrl_with_ifreg pair (
        .clk(clk), .start(start), .ren(ren), .wen(wen), .addr(addr), .wdata(wdata), .trip(trip),
        .busy(busy), .cal_done(cal_done), .interval(interval), .rd_row(rd_row), .rd_en(rd_en),
        .wr_row(wr_row), .wr_en(wr_en), .wr_sel(wr_sel), .wdata_q(wdata_q), .clk_dout(clk_dout),
        .clk_wb(clk_wb), .wb_sel(wb_sel), .mon_clear(mon_clear), .mon_arm(mon_arm)
    );

    // ------------------------------------------------------------------------
    // Clock period and cycle count
    // ------------------------------------------------------------------------

    // Both are taken at the falling edge, in the one block that runs every
    // cycle, which keeps the logic benches fast.
    realtime last_fall = -1.0;
    real     period    = 5.0;
    int      cycle     = 0;

    // ------------------------------------------------------------------------
    // Storage
    // ------------------------------------------------------------------------

    // Every row keeps its word and the time of its last write. A stored high
    // falls linearly from v_write and reaches v_ret after t_ret. A cell below
    // v_ret, or one never written, discharges neither line, so its column
    // gives its own prediction.
    logic [15:0] memory [16];
    realtime     written_at [16];
    int          written_cycle [16];
    int          interval_at_write [16];
    bit          loaded [16];

    int  retention_failures = 0;
    int  access_failures    = 0;
    real worst_age_us       = 0.0;
    int  worst_gap_margin   = 1 << 30;
    int  restores           = 0;

    // Mode 11 is taken as 00, so a column predicts only with 01 or 10.
    wire [15:0] mode_low;
    wire [15:0] mode_high;

    for (genvar column = 0; column < 16; column++) begin : pins
        assign mode_low[column]  = mode[2 * column];
        assign mode_high[column] = mode[2 * column + 1];
    end

    wire [15:0] constant_columns = mode_low & ~mode_high;
    wire [15:0] previous_columns = mode_high & ~mode_low;
    wire [15:0] every_columns    = ~(constant_columns | previous_columns);
    wire [15:0] prediction       = (constant_columns & pconst) | (previous_columns & dout);

    // START restarts the refresh pointer, so the gap of every row starts again.
    always @(negedge start)
        for (int row = 0; row < 16; row++) begin
            written_at[row]        = $realtime;
            written_cycle[row]     = cycle;
            interval_at_write[row] = interval;
        end

    // ------------------------------------------------------------------------
    // Read, write and write-back, resolved within the cycle
    // ------------------------------------------------------------------------

    // The block below runs every cycle, so it calls no function on the way;
    // Icarus spends more on a call than on the arithmetic.
    logic [15:0] sense;
    logic [15:0] write_back;
    logic [15:0] read_word;
    logic [15:0] write_word;
    real         level;
    real         age_us;
    int          allowance;

    always @(negedge clk) begin
        if (last_fall >= 0.0) period = $realtime - last_fall;
        last_fall = $realtime;
        cycle++;

        if (rd_en === 1'b1) begin
            level = v_write - (v_write - v_ret) * ($realtime - written_at[rd_row]) / (1000.0 * t_ret);
            if (!loaded[rd_row])
                read_word = prediction;
            else if (level >= v_ret)
                read_word = memory[rd_row];
            else begin
                read_word = prediction;
                retention_failures++;
            end
            if (t_rwl + access_ns() > period) begin
                access_failures++;
                read_word = 16'hxxxx;
            end
            sense = read_word;
            if (wr_sel === 1'b0) count_energy(read_word);
        end

        // A write or write-back resets the row's age. The gap is checked
        // against the longer of the interval at the last restore and now.
        if (wr_en === 1'b1) begin
            write_word = wr_sel ? write_back : wdata_q;
            if (loaded[wr_row]) begin
                age_us    = ($realtime - written_at[wr_row]) / 1000.0;
                allowance = (interval_at_write[wr_row] > interval) ? interval_at_write[wr_row] : int'(interval);
                if (age_us > worst_age_us) worst_age_us = age_us;
                if (allowance - (cycle - written_cycle[wr_row]) < worst_gap_margin)
                    worst_gap_margin = allowance - (cycle - written_cycle[wr_row]);
                restores++;
            end
            memory[wr_row]            = write_word;
            written_at[wr_row]        = $realtime;
            written_cycle[wr_row]     = cycle;
            interval_at_write[wr_row] = interval;
            loaded[wr_row]            = (^write_word !== 1'bx);
        end
    end

    always @(posedge clk_dout) dout <= #(t_cq) sense;
    always @(posedge clk_wb)   write_back <= wb_sel ? wdata_q : sense;

    // ------------------------------------------------------------------------
    // Read energy
    // ------------------------------------------------------------------------

    real energy_pj   = 0.0;
    int  read_cycles = 0;
    int  hits        = 0;
    int  misses      = 0;

    logic [15:0] held;
    logic [15:0] changed;
    logic [15:0] predicting;
    logic [15:0] hit;
    logic [15:0] miss;
    logic [15:0] one_hit;
    logic [15:0] one_miss;
    logic [15:0] zero_hit;
    logic [15:0] zero_miss;
    logic [15:0] previous_hit;
    logic [15:0] previous_miss;

    // A user read is a read cycle. Refresh slots are not, and their reads
    // change no prediction, since DOUT keeps its word. Icarus miscounts
    // $countones of an expression, so every mask is a variable first.
    task count_energy(input logic [15:0] word);
        held          = every_columns & ~(word ^ dout);
        changed       = every_columns & ~held;
        predicting    = constant_columns | previous_columns;
        hit           = predicting & ~(word ^ prediction);
        miss          = predicting & ~hit;
        one_hit       = constant_columns & pconst & hit;
        one_miss      = constant_columns & pconst & miss;
        zero_hit      = constant_columns & ~pconst & hit;
        zero_miss     = constant_columns & ~pconst & miss;
        previous_hit  = previous_columns & hit;
        previous_miss = previous_columns & miss;
        read_cycles++;
        hits      += $countones(hit);
        misses    += $countones(miss);
        energy_pj += e_shared
                   + e_every_held    * $countones(held)    + e_every_changed * $countones(changed)
                   + e_const1_hit    * $countones(one_hit)  + e_const1_miss   * $countones(one_miss)
                   + e_const0_hit    * $countones(zero_hit) + e_const0_miss   * $countones(zero_miss)
                   + e_previous_hit  * $countones(previous_hit)
                   + e_previous_miss * $countones(previous_miss);
    endtask

    // ------------------------------------------------------------------------
    // Retention monitor
    // ------------------------------------------------------------------------

    // A cleared replica reads tripped and an armed one untripped. After the
    // arm ends, trip rises t_trip later. The flags below are faults that a
    // testbench may set; monitor_force drives trip from monitor_forced.
    bit  monitor_clear_fault = 1'b0;
    bit  monitor_arm_fault   = 1'b0;
    bit  monitor_stuck_low   = 1'b0;
    bit  monitor_force       = 1'b0;
    bit  monitor_forced      = 1'b0;

    localparam real COMPARATOR_NS = 1.0;

    int      release_count = 0;
    realtime released_at   = 0.0;
    bit      measuring     = 1'b0;
    bit      replica_low   = 1'b0;

    // The clear follows a failed arm check at the same edge, so the release
    // is decided just after the edge.
    always @(negedge mon_arm) begin
        #0.01;
        if (mon_clear === 1'b0) begin
            release_count++;
            released_at = $realtime;
            measuring   = 1'b1;
            replica_low = 1'b0;
            fork
                wait_trip(release_count);
            join_none
        end
    end

    always @(posedge mon_clear or posedge mon_arm) measuring = 1'b0;

    task automatic wait_trip(input int which);
        #(t_trip * 1000.0);
        if (measuring && which == release_count) replica_low = 1'b1;
    endtask

    always @(mon_clear or mon_arm or replica_low or monitor_clear_fault or monitor_arm_fault
             or monitor_stuck_low or monitor_force or monitor_forced) begin
        logic value;
        if (monitor_force)           value = monitor_forced;
        else if (monitor_stuck_low)  value = 1'b0;
        else if (mon_clear === 1'b1) value = ~monitor_clear_fault;
        else if (mon_arm === 1'b1)   value = monitor_arm_fault;
        else                         value = replica_low;
        trip <= #(COMPARATOR_NS) value;
    end

    // ------------------------------------------------------------------------
    // Figures
    // ------------------------------------------------------------------------

    task automatic print_figures();
        $display("access_ns = %.4f", access_ns());
        $display("eval_window_ns = %.4f", period - t_rwl);
        $display("access_failures = %0d", access_failures);
        $display("retention_failures = %0d", retention_failures);
        $display("worst_row_age_us = %.3f", worst_age_us);
        $display("worst_gap_margin_cycles = %0d", worst_gap_margin);
        $display("restores = %0d", restores);
        $display("read_cycles = %0d", read_cycles);
        $display("read_energy_pj = %.4f", energy_pj);
        $display("predict_hits = %0d", hits);
        $display("predict_misses = %0d", misses);
    endtask

endmodule
