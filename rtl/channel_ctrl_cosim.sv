// Channel controller for ngspice co-simulation

`timescale 1ns/1ps

// The shim passes at most 32 bits per port, so the inputs are split in two
// vectors. In the A-device line the inputs follow the declaration order
// (din, then cfg) and each vector is listed from its most significant bit.
module channel_ctrl_cosim (
    input  wire [10:0] din,
    input  wire [23:0] cfg,
    output wire [25:0] dout
);

    wire       clk, rst_n, trig, cmp, pol, test;
    wire [4:0] trim;
    wire [7:0] nhold, cwid;
    wire [3:0] rdly, rwid;
    wire       track, run, rst, clamp, inj, polq, prech;
    wire [4:0] trimq;
    wire [7:0] code;
    wire       valid, busy, ovf, unf, pile, lost;

    // Unpack the inputs
    assign clk   = din[10];
    assign rst_n = din[9];
    assign trig  = din[8];
    assign cmp   = din[7];
    assign pol   = din[6];
    assign test  = din[5];
    assign trim  = din[4:0];

    assign nhold = cfg[23:16];
    assign rdly  = cfg[15:12];
    assign rwid  = cfg[11:8];
    assign cwid  = cfg[7:0];

    // Pack the outputs
    assign dout[25]    = track;
    assign dout[24]    = run;
    assign dout[23]    = rst;
    assign dout[22]    = clamp;
    assign dout[21]    = inj;
    assign dout[20]    = polq;
    assign dout[19]    = prech;
    assign dout[18:14] = trimq;
    assign dout[13:6]  = code;
    assign dout[5]     = valid;
    assign dout[4]     = busy;
    assign dout[3]     = ovf;
    assign dout[2]     = unf;
    assign dout[1]     = pile;
    assign dout[0]     = lost;

    channel_ctrl controller (
        .clk   (clk),
        .rst_n (rst_n),
        .trig  (trig),
        .pol   (pol),
        .test  (test),
        .trim  (trim),
        .cmp   (cmp),
        .nhold (nhold),
        .rdly  (rdly),
        .rwid  (rwid),
        .cwid  (cwid),
        .track (track),
        .run   (run),
        .rst   (rst),
        .clamp (clamp),
        .inj   (inj),
        .polq  (polq),
        .prech (prech),
        .trimq (trimq),
        .code  (code),
        .valid (valid),
        .busy  (busy),
        .ovf   (ovf),
        .unf   (unf),
        .pile  (pile),
        .lost  (lost)
    );

endmodule
