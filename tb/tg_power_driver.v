// ----------------------------------------------------------------------------
// tg_power_driver.v : back-to-back random reads for the power run
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tg_power_driver (
    input  wire [18:0] sense,    // clk, busy, dout[15:0], cal_done
    output reg  [22:0] drive     // start, ren, wen, addr[3:0], wdata[15:0]
);
    wire clk  = sense[0];

    integer   edges = 0;
    reg [7:0] lfsr = 8'hb5;

    initial drive = 23'd1;

    // Only a change between clean levels of the bridge counts as an edge, since
    // 0->x->1 would count twice.
    reg clk_level = 1'b0;

    always @(clk) begin
        if (clk === 1'b1 && !clk_level) begin
            clk_level = 1'b1;
            edges = edges + 1;
        end else if (clk === 1'b0 && clk_level) begin
            clk_level = 1'b0;
            falling;
        end
    end

    // a new random row at every falling edge; a read refused at a slot is simply replaced
    task falling;
    begin
        lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        if (edges < 2)
            drive = 23'd1;
        else
            drive = {16'h0000, lfsr[3:0], 1'b0, 1'b1, 1'b0};
    end
    endtask
endmodule
