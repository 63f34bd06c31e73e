// Model records testbench

`timescale 1ns/1ps

module records_tb;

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
    integer holes, trim_code, hits, index, file, status;
    string charges;

    channel_ctrl ctrl (
        .clk, .rst_n, .trig, .pol, .test(1'b0), .trim, .cmp,
        .nhold(8'd98), .rdly(4'd1), .rwid(4'd3), .cwid(8'd160),
        .track, .run, .rst, .clamp, .inj, .polq, .prech, .trimq,
        .code, .valid, .busy, .ovf, .unf, .pile, .lost
    );

    channel_model model (.track, .run, .rst, .clamp, .inj, .polq, .trimq, .cmp);

    always #5 clk = ~clk;

    // Print each result with its charge
    always @(posedge clk)
        if (valid)
            $display("hit %0d q %0.6f code %0d ovf %0d unf %0d pile %0d", index, charge_fc, code, ovf, unf, pile);

    // Convert one charge once the channel is idle
    task automatic convert(input real charge);
        @(negedge busy);
        #303;
        charge_fc = charge;
        model.hit(holes ? -charge : charge);
        trig = 1'b1;
        #50 trig = 1'b0;
        @(posedge valid);
        @(negedge valid);
    endtask

    // Convert the charges of a file, or one charge many times
    // A file holds one charge in fC on each line, and +charge with +hits
    // repeats one charge.
    initial begin
        if (!$value$plusargs("holes=%d", holes)) holes = 0;
        if ($value$plusargs("trim=%d", trim_code)) trim = 5'(trim_code);
        pol = holes[0];
        #2000 rst_n = 1'b1;
        index = 0;
        if ($value$plusargs("charges=%s", charges)) begin
            file = $fopen(charges, "r");
            if (file == 0) begin
                $display("error: cannot open %s", charges);
                $finish;
            end
            forever begin
                real value;
                status = $fscanf(file, "%f\n", value);
                if (status != 1)
                    break;
                convert(value);
                index++;
            end
            if (!$feof(file))
                $display("error: %s line %0d is not a charge", charges, index + 1);
            $fclose(file);
        end else if ($value$plusargs("charge=%f", charge_fc) && $value$plusargs("hits=%d", hits)) begin
            real charge;
            charge = charge_fc;
            for (index = 0; index < hits; index++)
                convert(charge);
        end else
            $display("error: give +charges=FILE, or +charge=FC with +hits=N");
        $display("done %0d", index);
        #100 $finish;
    end

endmodule
