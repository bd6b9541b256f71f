// ----------------------------------------------------------------------------
// tg_energy_cosim.v : energy driver and controller state logic in one Icarus
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice runs one Icarus simulation per process, so the energy run's single
// d_cosim instance carries the driver and the controller side by side, with
// the ports in the order of the function run's image.
module tg_energy_cosim (
    input  wire [8:0]  control_sense,   // controller inputs
    input  wire [18:0] sense,           // driver: clk, busy, dout[15:0], cal_done
    output wire [17:0] control,         // controller outputs other than interval
    output wire [15:0] interval,
    output wire [22:0] drive            // driver: start, ren, wen, addr[3:0], wdata[15:0]
);

    tg_energy_driver driver (.sense(sense), .drive(drive));

    tg_ctrl_cosim ctrl (.sense(control_sense), .drive(control), .interval(interval));

endmodule
