// ----------------------------------------------------------------------------
// tg_macro_driver.v : request driver and read checker for macro runs
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tg_macro_driver (
    input  wire [18:0] sense,    // clk, busy, dout[15:0], cal_done
    output reg  [22:0] drive     // start, ren, wen, addr[3:0], wdata[15:0]
);
    parameter WORDS_FILE = "words.hex";
    parameter LOG_FILE   = "reads.txt";

    wire        clk  = sense[0];
    wire        busy = sense[1];
    wire [15:0] dout = sense[17:2];

    // ------------------------------------------------------------------------
    // Request list
    // ------------------------------------------------------------------------
    localparam OPS = 64;
    reg        op_read [0:OPS-1];
    reg [3:0]  op_addr [0:OPS-1];
    reg [15:0] op_data [0:OPS-1];
    reg [15:0] random_words [0:15];
    reg [15:0] model [0:15];

    integer index, row, log;

    initial begin
        $readmemh(WORDS_FILE, random_words);
        for (row = 0; row < 16; row = row + 1) begin
            // checkerboard, then random words, each written and read in row order
            op_read[row]      = 0; op_addr[row]      = row; op_data[row] = row[0] ? 16'haaaa : 16'h5555;
            op_read[16 + row] = 1; op_addr[16 + row] = row; op_data[16 + row] = 0;
            op_read[32 + row] = 0; op_addr[32 + row] = row; op_data[32 + row] = random_words[row];
            op_read[48 + row] = 1; op_addr[48 + row] = row; op_data[48 + row] = 0;
            model[row] = 16'hxxxx;
        end
        log = $fopen(LOG_FILE, "w");
        drive = 23'd1;
    end

    // ------------------------------------------------------------------------
    // Present requests at the falling edge, hold them through busy
    // ------------------------------------------------------------------------
    integer    edges = 0, next = 0, slots = 0, held_refresh_writes = 0;
    reg        accept = 0, done = 0;
    reg        pending = 0, checking = 0;
    reg [3:0]  pending_addr, checking_addr;

    task swap(input integer a, input integer b);
        reg        read_t;
        reg [3:0]  addr_t;
        reg [15:0] data_t;
        begin
            read_t = op_read[a]; addr_t = op_addr[a]; data_t = op_data[a];
            op_read[a] = op_read[b]; op_addr[a] = op_addr[b]; op_data[a] = op_data[b];
            op_read[b] = read_t; op_addr[b] = addr_t; op_data[b] = data_t;
        end
    endtask

    // The bridge passes an unknown level while the clock crosses between its
    // thresholds, and 0->x->1 would count as two rising edges. Only a change
    // between clean levels counts as an edge.
    reg clk_level = 1'b0;

    always @(clk) begin
        if (clk === 1'b1 && !clk_level) begin
            clk_level = 1'b1;
            rising;
        end else if (clk === 1'b0 && clk_level) begin
            clk_level = 1'b0;
            falling;
        end
    end

    task falling;
    begin
        // a write held through busy goes to the row that the slot reads, while that row is still to come
        if (busy && edges >= 2 && next < OPS && !op_read[next]) begin
            for (index = next; index < OPS && !op_read[index]; index = index + 1)
                if (op_addr[index] == slots % 16 && index != next)
                    swap(next, index);
            if (op_addr[next] == slots % 16)
                held_refresh_writes = held_refresh_writes + 1;
        end
        if (busy)
            slots = slots + 1;

        if (edges < 2)
            drive = 23'd1;
        else if (next < OPS)
            drive = {op_data[next], op_addr[next], !op_read[next], op_read[next], 1'b0};
        else
            drive = 23'd0;
        accept = edges >= 2 && next < OPS && !busy;

        // DOUT of the read accepted two edges ago
        if (checking) begin
            $fdisplay(log, "read %0d expect %04h got %04h", checking_addr, model[checking_addr], dout);
            $fflush(log);
            checking = 0;
        end
        if (next == OPS && !pending && !checking && !done) begin
            $fdisplay(log, "done slots %0d held_refresh_writes %0d", slots, held_refresh_writes);
            $fclose(log);
            done = 1;
        end
    end
    endtask

    task rising;
    begin
        edges = edges + 1;
        checking = pending;
        checking_addr = pending_addr;
        pending = 0;
        if (accept) begin
            if (op_read[next]) begin
                pending = 1;
                pending_addr = op_addr[next];
            end else
                model[op_addr[next]] = op_data[next];
            next = next + 1;
            accept = 0;
        end
    end
    endtask
endmodule
