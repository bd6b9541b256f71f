// ----------------------------------------------------------------------------
// tg_power_driver.v : random words written, then back-to-back random reads
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tg_power_driver (
    input  wire [18:0] sense,    // clk, busy, dout[15:0], cal_done
    output reg  [22:0] drive     // start, ren, wen, addr[3:0], wdata[15:0]
);
    parameter LOG_FILE = "power_reads.txt";

    wire clk  = sense[0];
    wire busy = sense[1];

    integer    edges = 0, written = 0, log;
    reg        accept = 0, accept_write = 0;
    reg [3:0]  accept_row;
    reg [15:0] lfsr = 16'hace1;
    reg [3:0]  row;

    initial begin
        log = $fopen(LOG_FILE, "w");
        drive = 23'd1;
    end

    // Only a change between clean levels of the bridge counts as an edge, since
    // 0->x->1 would count twice.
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

    // ------------------------------------------------------------------------
    // Requests at the falling edge
    // ------------------------------------------------------------------------
    // Rows 0 to 15 are written in order with random words, each held through
    // busy, and every later cycle reads a random row. A read refused at a slot
    // is simply replaced.
    task falling;
    begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        accept = edges >= 2 && !busy;
        accept_write = written < 16;
        if (edges < 2) begin
            drive = 23'd1;
            accept = 0;
        end else if (written < 16) begin
            accept_row = written;
            drive = {lfsr, accept_row, 1'b1, 1'b0, 1'b0};
        end else begin
            accept_row = lfsr[7:4];
            drive = {16'h0000, accept_row, 1'b0, 1'b1, 1'b0};
        end
    end
    endtask

    // ------------------------------------------------------------------------
    // Accepted requests at the rising edge
    // ------------------------------------------------------------------------
    task rising;
    begin
        edges = edges + 1;
        if (accept) begin
            if (accept_write) begin
                $fdisplay(log, "write %0d %0d", edges, accept_row);
                written = written + 1;
            end else
                $fdisplay(log, "read %0d %0d", edges, accept_row);
            $fflush(log);
        end else if (edges > 2 && busy)
            $fdisplay(log, "slot %0d", edges);
        accept = 0;
    end
    endtask
endmodule
