// Channel controller

`timescale 1ns/1ps

module channel_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic       pol,
    input  logic       test,
    input  logic [4:0] trim,
    input  logic       cmp,
    input  logic [7:0] nhold,
    input  logic [3:0] rdly,
    input  logic [3:0] rwid,
    input  logic [7:0] cwid,
    output logic       track,
    output logic       run,
    output logic       rst,
    output logic       clamp,
    output logic       inj,
    output logic       polq,
    output logic       prech,
    output logic [4:0] trimq,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy,
    output logic       ovf,
    output logic       unf,
    output logic       pile,
    output logic       lost
);

    localparam int SETTLE      = 300;
    localparam int IDLE_WAIT   = 2000;
    // A long reset holds RST for 3.5 us of its 4 us clamp, so the CSA's
    // filtered bias lines settle with the amplifier in reset after power-up.
    localparam int LONG_RESET  = 350;
    localparam int LONG_CLAMP  = 400;
    localparam int OVF_RESET   = 10;

    // The comparator's noise filter delays its decision by about 35 cycles,
    // so the count starts that much after RUN rises and zero charge still
    // reads code 8 at the trim's centre.
    localparam int COUNT_LAG   = 35;

    typedef enum logic [2:0] {
        IDLE, HOLD, RUNDOWN, DELAY, RESET, SETTLING
    } state_t;

    state_t      state, state_d;
    logic [10:0] count, count_d;
    logic        long_reset, long_reset_d;
    logic        ovf_reset, ovf_reset_d;
    logic        mode, mode_d;
    logic        stepped, stepped_d;
    logic        cmp_start, cmp_start_d;
    logic        pile_pending, pile_pending_d;

    logic [2:0]  trig_sync;
    logic [1:0]  cmp_sync, pol_sync, test_sync;

    logic        track_d, run_d, rst_d, clamp_d, inj_d, polq_d, prech_d;
    logic [4:0]  trimq_d;
    logic [7:0]  code_d;
    logic        valid_d, busy_d, ovf_d, unf_d, pile_d, lost_d;

    logic        trig_rise, cmp_now, pol_now, test_now, changed;
    logic        accept, start_reset, stop;
    logic [11:0] count_next;
    logic [10:0] count_step;
    logic [7:0]  count_code;
    logic [8:0]  rst_len, clamp_len, reset_len, rst_len_d, clamp_len_d;

    // Synchronise the asynchronous inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trig_sync <= '0;
            cmp_sync  <= '0;
            pol_sync  <= '0;
            test_sync <= '0;
        end else begin
            trig_sync <= {trig_sync[1:0], trig};
            cmp_sync  <= {cmp_sync[0], cmp};
            pol_sync  <= {pol_sync[0], pol};
            test_sync <= {test_sync[0], test};
        end
    end

    assign trig_rise = trig_sync[1] & ~trig_sync[2];
    assign cmp_now   = cmp_sync[1];
    assign pol_now   = pol_sync[1];
    assign test_now  = test_sync[1];
    assign changed   = (pol_now != polq) || (test_now != mode);

    // Select reset and clamp widths
    // After an overflow only RST is lengthened, inside the normal clamp, so
    // the dead time of a clipped hit stays under 10 us.
    // In test mode RST lasts at least 2 cycles, so the injection plate
    // returns while the amplifier is still in reset.
    function automatic logic [8:0] reset_width(logic long_mode, logic ovf_mode, logic test_mode, logic [3:0] setting);
        logic [8:0] width;
        width = {5'd0, setting};
        if (test_mode && width < 9'd2)
            width = 9'd2;
        if (long_mode)
            width = 9'(LONG_RESET);
        else if (ovf_mode && width < 9'(OVF_RESET))
            width = 9'(OVF_RESET);
        return width;
    endfunction

    assign rst_len     = reset_width(long_reset, ovf_reset, mode, rwid);
    assign clamp_len   = long_reset ? 9'(LONG_CLAMP) : {1'b0, cwid};
    assign reset_len   = (rst_len > clamp_len) ? rst_len : clamp_len;
    assign rst_len_d   = reset_width(long_reset_d, ovf_reset_d, mode, rwid);
    assign clamp_len_d = long_reset_d ? 9'(LONG_CLAMP) : {1'b0, cwid};

    // One counter times every state, the idle period too
    assign count_next = {1'b0, count} + 12'd1;
    assign count_step = count_next[10:0];
    assign count_code = 8'(count - 11'(COUNT_LAG));

    // Sequence the conversion and the resets
    always_comb begin
        state_d      = state;
        count_d      = count_step;
        long_reset_d = long_reset;
        ovf_reset_d  = ovf_reset;
        cmp_start_d  = cmp_start;
        accept       = 1'b0;
        start_reset  = 1'b0;
        stop         = 1'b0;
        ovf_d        = ovf;
        unf_d        = unf;
        code_d       = code;

        case (state)
            IDLE: begin
                if (changed) begin
                    start_reset  = 1'b1;
                    long_reset_d = 1'b1;
                    ovf_reset_d  = 1'b0;
                end else if (trig_rise) begin
                    accept  = 1'b1;
                    state_d = HOLD;
                    count_d = '0;
                end else if (count == 11'(IDLE_WAIT - 1)) begin
                    start_reset  = 1'b1;
                    long_reset_d = 1'b0;
                    ovf_reset_d  = 1'b0;
                end
            end

            HOLD: begin
                if (count_next >= 12'(nhold)) begin
                    state_d     = RUNDOWN;
                    count_d     = '0;
                    cmp_start_d = cmp_now;
                end
            end

            RUNDOWN: begin
                if (count == 11'd0 && (cmp_start ^ polq)) begin
                    stop  = 1'b1;
                    unf_d = 1'b1;
                    ovf_d = 1'b0;
                end else if (cmp_now != cmp_start) begin
                    stop  = 1'b1;
                    unf_d = count < 11'(COUNT_LAG);
                    ovf_d = 1'b0;
                end else if (count == 11'(255 + COUNT_LAG)) begin
                    stop  = 1'b1;
                    unf_d = 1'b0;
                    ovf_d = 1'b1;
                end
                if (stop) begin
                    code_d  = unf_d ? 8'd0 : count_code;
                    state_d = DELAY;
                    count_d = '0;
                end
            end

            DELAY: begin
                if (count_next >= 12'(rdly)) begin
                    start_reset  = 1'b1;
                    long_reset_d = changed;
                    ovf_reset_d  = ovf;
                end
            end

            // Restart the reset on a hit that arrives after rst fell
            RESET: begin
                if (trig_rise && !rst) begin
                    start_reset  = 1'b1;
                    long_reset_d = long_reset || changed;
                    ovf_reset_d  = 1'b0;
                end else if (count_next >= 12'(reset_len)) begin
                    state_d = SETTLING;
                    count_d = '0;
                end
            end

            SETTLING: begin
                if (trig_rise) begin
                    start_reset  = 1'b1;
                    long_reset_d = changed;
                    ovf_reset_d  = 1'b0;
                end else if (count_next >= 12'(SETTLE)) begin
                    if (changed) begin
                        start_reset  = 1'b1;
                        long_reset_d = 1'b1;
                        ovf_reset_d  = 1'b0;
                    end else begin
                        state_d = IDLE;
                        count_d = '0;
                    end
                end
            end

            default: begin
                start_reset  = 1'b1;
                long_reset_d = 1'b1;
                ovf_reset_d  = 1'b0;
            end
        endcase

        if (start_reset) begin
            state_d = RESET;
            count_d = '0;
        end
    end

    // Flag triggers that were not converted
    // A trigger during the hold or the rundown disturbs that conversion, so
    // PILE goes out with its code. Any other refused trigger came while the
    // amplifier was being reset, so its hit is discarded and LOST pulses.
    always_comb begin
        pile_d         = pile;
        pile_pending_d = pile_pending | (trig_rise & (state == HOLD || state == RUNDOWN));
        lost_d         = trig_rise & ~accept & ~(state == HOLD || state == RUNDOWN);
        if (stop) begin
            pile_d         = pile_pending_d;
            pile_pending_d = 1'b0;
        end
    end

    // Decode the analog controls from the next state
    // Track rises again with the clamp, not with the end of busy, so the hold
    // follows the shaper back to its baseline during the clamp.
    always_comb begin
        busy_d  = state_d != IDLE;
        run_d   = state_d == RUNDOWN;
        track_d = !(state_d == RUNDOWN || state_d == DELAY);
        rst_d   = state_d == RESET && (count_d == 11'd0 || count_d < 11'(rst_len_d));
        clamp_d = state_d == RESET && (count_d == 11'd0 || count_d < 11'(clamp_len_d));
        prech_d = state_d == RESET && long_reset_d;
        valid_d = stop;
    end

    // Take polarity and mode only inside a long reset
    // They are loaded on edges where rst is high before and after, so POLQ
    // never moves while the amplifier is free. In a short reset they cannot
    // differ from pol and test because a difference makes the reset long.
    always_comb begin
        polq_d  = polq;
        mode_d  = mode;
        trimq_d = trimq;
        if (rst && rst_d && long_reset_d) begin
            polq_d = pol_now;
            mode_d = test_now;
        end
        if (rst_d)
            trimq_d = trim;
    end

    // Step the injection plate on an accepted trigger in test mode
    // The plate returns on the first edge after rst rose, inside the reset
    // that test mode stretches to 2 cycles at least. Outside test mode inj stays low
    // for both polarities, which keeps the injection switches off.
    always_comb begin
        stepped_d = stepped;
        if (rst)
            stepped_d = 1'b0;
        else if (accept)
            stepped_d = mode;
        inj_d = mode_d & ~(polq_d ^ stepped_d);
    end

    // Group the registers by how often they change
    // Only the synchronisers and the counter's low bits are clocked on every
    // edge. Each other group gets its clock through a gate that opens only
    // when the group's next value differs from its present one, because the
    // flip-flops' clock pins dominate the controller's power.
    logic [15:0] control, control_d;
    logic [11:0] result, result_d;
    logic [6:0]  settings, settings_d;
    logic        clk_count, clk_control, clk_result, clk_settings;

    assign control_d  = {state_d, long_reset_d, ovf_reset_d, stepped_d, cmp_start_d, pile_pending_d,
                         track_d, run_d, rst_d, clamp_d, inj_d, prech_d, busy_d, lost_d};
    assign control    = {state, long_reset, ovf_reset, stepped, cmp_start, pile_pending,
                         track, run, rst, clamp, inj, prech, busy, lost};
    assign result_d   = {code_d, valid_d, ovf_d, unf_d, pile_d};
    assign result     = {code, valid, ovf, unf, pile};
    assign settings_d = {polq_d, mode_d, trimq_d};
    assign settings   = {polq, mode, trimq};

    clock_gate gate_count    (.clk(clk), .enable(count_d[10:4] != count[10:4]), .gated(clk_count));
    clock_gate gate_control  (.clk(clk), .enable(control_d != control), .gated(clk_control));
    clock_gate gate_result   (.clk(clk), .enable(result_d != result), .gated(clk_result));
    clock_gate gate_settings (.clk(clk), .enable(settings_d != settings), .gated(clk_settings));

    // Register the counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count[3:0] <= '0;
        else
            count[3:0] <= count_d[3:0];
    end

    always_ff @(posedge clk_count or negedge rst_n) begin
        if (!rst_n)
            count[10:4] <= '0;
        else
            count[10:4] <= count_d[10:4];
    end

    // Register the sequence and the analog controls
    always_ff @(posedge clk_control or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            long_reset   <= 1'b1;
            ovf_reset    <= 1'b0;
            stepped      <= 1'b0;
            cmp_start    <= 1'b0;
            pile_pending <= 1'b0;
            track        <= 1'b1;
            run          <= 1'b0;
            rst          <= 1'b1;
            clamp        <= 1'b1;
            inj          <= 1'b0;
            prech        <= 1'b1;
            busy         <= 1'b1;
            lost         <= 1'b0;
        end else begin
            state        <= state_d;
            long_reset   <= long_reset_d;
            ovf_reset    <= ovf_reset_d;
            stepped      <= stepped_d;
            cmp_start    <= cmp_start_d;
            pile_pending <= pile_pending_d;
            track        <= track_d;
            run          <= run_d;
            rst          <= rst_d;
            clamp        <= clamp_d;
            inj          <= inj_d;
            prech        <= prech_d;
            busy         <= busy_d;
            lost         <= lost_d;
        end
    end

    // Register the result
    always_ff @(posedge clk_result or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
            ovf   <= 1'b0;
            unf   <= 1'b0;
            pile  <= 1'b0;
        end else begin
            code  <= code_d;
            valid <= valid_d;
            ovf   <= ovf_d;
            unf   <= unf_d;
            pile  <= pile_d;
        end
    end

    // Register polarity, mode and trim
    always_ff @(posedge clk_settings or negedge rst_n) begin
        if (!rst_n) begin
            polq  <= 1'b0;
            mode  <= 1'b0;
            trimq <= '0;
        end else begin
            polq  <= polq_d;
            mode  <= mode_d;
            trimq <= trimq_d;
        end
    end

endmodule


// Clock gate
// The kit's integrated gate latches the enable while the clock is low, so
// the gated clock never glitches.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 latch (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic latched;

    always_latch begin
        if (!clk)
            latched = enable;
    end

    assign gated = clk & latched;
`endif

endmodule
