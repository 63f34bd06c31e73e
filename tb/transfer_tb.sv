// Model transfer testbench

`timescale 1ns/1ps

module transfer_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trig = 1'b0;
    logic pol = 1'b0;
    logic [4:0] trim = 5'd16;
    logic track, run, rst, clamp, inj, polq, prech, cmp;
    logic [4:0] trimq;
    logic [7:0] code;
    logic valid, busy, ovf, unf, pile, lost;
    real charge_fc;
    integer holes, trim_code, hits, index;
    string charges;

    channel_ctrl ctrl (
        .clk, .rst_n, .trig, .pol, .test(1'b0), .trim, .cmp,
        .nhold(8'd98), .rdly(4'd1), .rwid(4'd3), .cwid(8'd160),
        .track, .run, .rst, .clamp, .inj, .polq, .prech, .trimq,
        .code, .valid, .busy, .ovf, .unf, .pile, .lost
    );

    channel_model model (.track, .run, .rst, .clamp, .inj, .polq, .trimq, .cmp);

    always #5 clk = ~clk;

    // Print each result
    always @(posedge clk)
        if (valid)
            $display("code = %0d ovf = %0d unf = %0d pile = %0d", code, ovf, unf, pile);

    // Convert each charge of the list once the channel is idle
    initial begin
        if (!$value$plusargs("holes=%d", holes)) holes = 0;
        if ($value$plusargs("trim=%d", trim_code)) trim = 5'(trim_code);
        if (!$value$plusargs("hits=%d", hits)) hits = 0;
        pol = holes[0];
        #2000 rst_n = 1'b1;
        for (index = 0; index < hits; index++) begin
            if (!$value$plusargs($sformatf("q%0d=%%f", index), charge_fc)) begin
                $display("error: no charge q%0d", index);
                $finish;
            end
            @(negedge busy);
            #303;
            model.hit(holes ? -charge_fc : charge_fc);
            trig = 1'b1;
            #50 trig = 1'b0;
            @(posedge valid);
            @(negedge valid);
        end
        #100 $finish;
    end

endmodule
