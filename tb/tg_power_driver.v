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

    // a new random row at every falling edge; a read refused at a slot is simply replaced
    always @(negedge clk) begin
        lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        if (edges < 2)
            drive = 23'd1;
        else
            drive = {16'h0000, lfsr[3:0], 1'b0, 1'b1, 1'b0};
    end

    always @(posedge clk)
        edges = edges + 1;
endmodule
