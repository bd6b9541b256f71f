// ----------------------------------------------------------------------------
// tg_energy_driver.v : writes, then logged reads for the energy run
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tg_energy_driver (
    input  wire [18:0] sense,    // clk, busy, dout[15:0], cal_done
    output reg  [22:0] drive     // start, ren, wen, addr[3:0], wdata[15:0]
);
    parameter LOG_FILE = "energy_cycles.txt";
    parameter READS    = 17;
    // The controller's own energy run has no array, so it logs no DOUT.
    parameter CHECK_DOUT = 1;

    wire        clk  = sense[0];
    wire        busy = sense[1];
    wire [15:0] dout = sense[17:2];

    // ------------------------------------------------------------------------
    // Words and request list
    // ------------------------------------------------------------------------
    // Rows 0 to 7 are written, and column c holds the de Bruijn sequence
    // below from its bit 2c on, so columns c, c+4, c+8 and c+12 hold the same
    // bits. Rows 0 to 7 read twice in order, with row 0 again at the end, give
    // every column each pair of successive bits (00, 01, 10, 11) four times.
    localparam ROWS = 8;
    localparam [ROWS-1:0] SEQUENCE = 8'b0001_1011;
    localparam OPS = ROWS + READS;

    reg        op_read [0:OPS-1];
    reg [3:0]  op_addr [0:OPS-1];
    reg [15:0] op_data [0:OPS-1];
    reg [15:0] words   [0:ROWS-1];

    integer row, column, index, log;

    initial begin
        for (row = 0; row < ROWS; row = row + 1)
            for (column = 0; column < 16; column = column + 1)
                words[row][column] = SEQUENCE[ROWS - 1 - (row + 2 * column) % ROWS];
        for (index = 0; index < OPS; index = index + 1) begin
            op_read[index] = index >= ROWS;
            op_addr[index] = index % ROWS;
            op_data[index] = words[index % ROWS];
        end
        log = $fopen(LOG_FILE, "w");
        drive = 23'd1;
    end

    // ------------------------------------------------------------------------
    // Present requests at the falling edge, hold them through busy
    // ------------------------------------------------------------------------
    integer    edges = 0, next = 0;
    reg        accept = 0, slot = 0, done = 0;
    reg        pending = 0, checking = 0;
    integer    pending_edge, checking_edge;
    reg [15:0] pending_data, checking_data;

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
        if (edges < 2)
            drive = 23'd1;
        else if (next < OPS)
            drive = {op_data[next], op_addr[next], !op_read[next], op_read[next], 1'b0};
        else
            drive = 23'd0;

        // busy registered at this cycle's edge makes the next edge a slot edge
        slot   = edges >= 2 && busy === 1'b1;
        accept = edges >= 2 && next < OPS && busy === 1'b0;

        // DOUT of the read accepted two edges ago
        if (checking) begin
            if (CHECK_DOUT) begin
                $fdisplay(log, "dout edge %0d expect %04h got %04h", checking_edge, checking_data, dout);
                $fflush(log);
            end
            checking = 0;
        end
        if (next == OPS && !pending && !checking && !done) begin
            $fdisplay(log, "done");
            $fclose(log);
            done = 1;
        end
    end
    endtask

    task rising;
    begin
        edges = edges + 1;
        checking = pending;
        checking_edge = pending_edge;
        checking_data = pending_data;
        pending = 0;
        if (!done) begin
            if (edges <= 2)
                $fdisplay(log, "edge %0d at %.3f start", edges, $realtime);
            else if (accept) begin
                if (op_read[next])
                    $fdisplay(log, "edge %0d at %.3f read row %0d data %04h", edges, $realtime, op_addr[next], op_data[next]);
                else
                    $fdisplay(log, "edge %0d at %.3f write row %0d data %04h", edges, $realtime, op_addr[next], op_data[next]);
                if (op_read[next]) begin
                    pending = 1;
                    pending_edge = edges;
                    pending_data = op_data[next];
                end
                next = next + 1;
            end else if (slot)
                $fdisplay(log, "edge %0d at %.3f slot", edges, $realtime);
            else
                $fdisplay(log, "edge %0d at %.3f idle", edges, $realtime);
            $fflush(log);
        end
        accept = 0;
        slot = 0;
    end
    endtask
endmodule
