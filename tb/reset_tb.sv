// Controller reset test

`timescale 1ns/1ps

module reset_tb;

    localparam int RESET_CYCLES   = 20;
    localparam int SETTLE_CYCLES  = 3;
    localparam int RELEASE_CYCLES = 1000;
    localparam int OUTPUT_BITS    = 26;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic track, run, rst, clamp, inj, polq, prech, valid, busy, ovf, unf, pile, lost;
    logic [4:0] trimq;
    logic [7:0] code;
    logic [OUTPUT_BITS-1:0] outputs, unknown;
    integer index;

    channel_ctrl ctrl (
        .clk, .rst_n, .trig(1'b0), .pol(1'b0), .test(1'b0), .trim(5'd16), .cmp(1'b0),
        .nhold(8'd98), .rdly(4'd1), .rwid(4'd3), .cwid(8'd160),
        .track, .run, .rst, .clamp, .inj, .polq, .prech, .trimq,
        .code, .valid, .busy, .ovf, .unf, .pile, .lost
    );

    always #5 clk = ~clk;

    assign outputs = {track, run, rst, clamp, inj, polq, prech, trimq, code, valid, busy, ovf, unf, pile, lost};

    // Mark every output bit that is not 0 or 1
    task automatic sample(input string phase);
        for (index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown[index])
                    $display("unknown output bit %0d (%b) %s at %0t", index, outputs[index], phase, $time);
                unknown[index] = 1'b1;
            end
    endtask

    initial begin
        unknown = '0;

        // Hold rst_n low with every input known
        $display("reset: rst_n low for %0d cycles", RESET_CYCLES);
        repeat (SETTLE_CYCLES) @(negedge clk);
        repeat (RESET_CYCLES - SETTLE_CYCLES) begin
            sample("during reset");
            @(negedge clk);
        end

        // Release it between edges and keep checking
        #2 rst_n = 1'b1;
        $display("reset: released, checking %0d cycles", RELEASE_CYCLES);
        repeat (RELEASE_CYCLES) begin
            @(negedge clk);
            sample("after release");
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
