// ----------------------------------------------------------------------------
// tg_macro_cosim.v : bench driver and controller state logic in one Icarus
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice runs one Icarus simulation per process, so the function run's
// single d_cosim instance carries the bench driver and the controller side
// by side. They share no signal inside Icarus. The bridge takes the ports in
// this order, each most significant bit first, and none may be wider than
// 32 bits.
module tg_macro_cosim (
    input  wire [8:0]  control_sense,   // controller inputs
    input  wire [18:0] sense,           // driver: clk, busy, dout[15:0], cal_done
    output wire [17:0] control,         // controller outputs other than interval
    output wire [15:0] interval,
    output wire [22:0] drive            // driver: start, ren, wen, addr[3:0], wdata[15:0]
);
    parameter WORDS_FILE = "words.hex";

    tg_macro_driver #(.WORDS_FILE(WORDS_FILE)) driver (.sense(sense), .drive(drive));

    tg_ctrl_cosim ctrl (.sense(control_sense), .drive(control), .interval(interval));

endmodule
