// Controller logic testbench

`timescale 1ns/1ps

module logic_tb;

    // Sequence figures of the datasheet and the architecture, in cycles
    localparam int SYNC_CYCLES = 2;
    localparam int COUNT_LAG   = 35;
    localparam int FULL_CODE   = 255;
    localparam int SETTLE      = 300;
    localparam int IDLE_WAIT   = 2000;
    localparam int LONG_RST    = 350;
    localparam int LONG_CLAMP  = 400;
    localparam int OVF_RST     = 10;
    localparam int TEST_RST    = 2;
    localparam int MAX_FULL_BUSY = 860;
    localparam int HIT_SPACING = 1000;

    // Default settings
    localparam logic [7:0] NHOLD = 8'd98;
    localparam logic [3:0] RDLY  = 4'd1;
    localparam logic [3:0] RWID  = 4'd3;
    localparam logic [7:0] CWID  = 8'd160;

    // Transfer of the model at its defaults
    localparam int PEDESTAL       = 8;
    localparam int CODE_TOLERANCE = 4;
    localparam logic [4:0] TRIM_ELECTRONS = 5'd16;
    localparam logic [4:0] TRIM_HOLES     = 5'd18;
    localparam real INJECTED_FC   = 48.0;

    // Bench limits
    localparam int MAX_EDGES  = 1 << 18;
    localparam int MAX_EVENTS = 16;
    localparam int WAIT_LIMIT = 4000;
    localparam real TIME_LIMIT_NS = 2.5e6;

    // Event kinds seen at the outputs
    localparam int RUN_UP = 0, RUN_DOWN = 1, TRACK_UP = 2, TRACK_DOWN = 3, RST_UP = 4, RST_DOWN = 5,
                   CLAMP_UP = 6, CLAMP_DOWN = 7, PRECH_UP = 8, PRECH_DOWN = 9, BUSY_UP = 10,
                   BUSY_DOWN = 11, VALID_UP = 12, LOST_UP = 13, INJ_MOVE = 14, POLQ_MOVE = 15,
                   KINDS = 16;

    // What a conversion's code is held to
    localparam int NOMINAL = 0, UNDER = 1, OVER = 2, FREE = 3;

    // Class of a second trigger during a conversion
    localparam int PILED = 0, LOST_KEPT = 1, LOST_RESTART = 2, ACCEPTED = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trig = 1'b0;
    logic pol = 1'b0;
    logic test = 1'b0;
    logic [4:0] trim = TRIM_ELECTRONS;
    logic [7:0] nhold = NHOLD;
    logic [3:0] rdly = RDLY;
    logic [3:0] rwid = RWID;
    logic [7:0] cwid = CWID;
    logic track, run, rst, clamp, inj, polq, prech, cmp;
    logic [4:0] trimq;
    logic [7:0] code;
    logic valid, busy, ovf, unf, pile, lost;

    channel_ctrl ctrl (
        .clk, .rst_n, .trig, .pol, .test, .trim, .cmp,
        .nhold, .rdly, .rwid, .cwid,
        .track, .run, .rst, .clamp, .inj, .polq, .prech, .trimq,
        .code, .valid, .busy, .ovf, .unf, .pile, .lost
    );

    channel_model model (.track, .run, .rst, .clamp, .inj, .polq, .trimq, .cmp);

    always #5 clk = ~clk;

    integer failures = 0;
    integer checks = 0;
    integer edge_count = 0;
    logic polarity = 1'b0;
    logic mode = 1'b0;

    integer events [0:KINDS-1][0:MAX_EVENTS-1];
    integer event_total [0:KINDS-1];
    integer result_code [0:MAX_EVENTS-1];
    logic result_ovf [0:MAX_EVENTS-1];
    logic result_unf [0:MAX_EVENTS-1];
    logic result_pile [0:MAX_EVENTS-1];
    logic cmp_at [0:MAX_EDGES-1];
    logic [4:0] trim_sampled;

    logic monitoring = 1'b0;
    string scenario = "power-up";
    logic [25:0] unknown_seen = '0;
    logic last_track, last_run, last_rst, last_clamp, last_inj, last_polq, last_prech;
    logic last_valid, last_busy, last_lost;
    logic [4:0] last_trimq;

    // Report and count
    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    task automatic check(input logic ok, input string message);
        checks++;
        if (ok !== 1'b1)
            fail(message);
    endtask

    task automatic check_edge(input string what, input integer got, input integer want);
        checks++;
        if (got < 0)
            fail($sformatf("%s: missing, expected at edge %0d", what, want));
        else if (got != want)
            fail($sformatf("%s: at edge %0d, expected %0d (%0d cycles off)", what, got, want, got - want));
    endtask

    task automatic check_value(input string what, input integer got, input integer want);
        checks++;
        if (got !== want)
            fail($sformatf("%s: %0d, expected %0d", what, got, want));
    endtask

    // Count clock edges and sample what the controller samples
    always @(posedge clk) begin
        if (edge_count + 1 < MAX_EDGES)
            cmp_at[edge_count + 1] = cmp;
        trim_sampled = trim;
        edge_count <= edge_count + 1;
    end

    function automatic integer event_at(input integer kind, input integer index);
        if (index < 0 || index >= event_total[kind] || index >= MAX_EVENTS)
            return -1;
        return events[kind][index];
    endfunction

    function automatic integer last_event(input integer kind);
        return event_at(kind, event_total[kind] - 1);
    endfunction

    task automatic clear_events();
        for (int kind = 0; kind < KINDS; kind++)
            event_total[kind] = 0;
    endtask

    task automatic note(input integer kind);
        if (event_total[kind] < MAX_EVENTS)
            events[kind][event_total[kind]] = edge_count;
        event_total[kind]++;
    endtask

    // Record output edges half a cycle after the clock edge that made them
    always @(negedge clk) begin
        if (monitoring) begin
            if (run && !last_run) note(RUN_UP);
            if (!run && last_run) note(RUN_DOWN);
            if (track && !last_track) note(TRACK_UP);
            if (!track && last_track) note(TRACK_DOWN);
            if (rst && !last_rst) note(RST_UP);
            if (!rst && last_rst) note(RST_DOWN);
            if (clamp && !last_clamp) note(CLAMP_UP);
            if (!clamp && last_clamp) note(CLAMP_DOWN);
            if (prech && !last_prech) note(PRECH_UP);
            if (!prech && last_prech) note(PRECH_DOWN);
            if (busy && !last_busy) note(BUSY_UP);
            if (!busy && last_busy) note(BUSY_DOWN);
            if (lost && !last_lost) note(LOST_UP);
            if (inj !== last_inj) note(INJ_MOVE);
            if (polq !== last_polq) note(POLQ_MOVE);
            if (valid && !last_valid) begin
                if (event_total[VALID_UP] < MAX_EVENTS) begin
                    result_code[event_total[VALID_UP]] = code;
                    result_ovf[event_total[VALID_UP]] = ovf;
                    result_unf[event_total[VALID_UP]] = unf;
                    result_pile[event_total[VALID_UP]] = pile;
                end
                note(VALID_UP);
            end
            monitor();
        end
        last_track = track;
        last_run = run;
        last_rst = rst;
        last_clamp = clamp;
        last_inj = inj;
        last_polq = polq;
        last_prech = prech;
        last_valid = valid;
        last_busy = busy;
        last_lost = lost;
        last_trimq = trimq;
    end

    // Rules that hold on every cycle
    task automatic monitor();
        logic [25:0] outputs;
        outputs = {track, run, rst, clamp, inj, polq, prech, trimq, code, valid, busy, ovf, unf, pile, lost};
        for (int bit_index = 0; bit_index < 26; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown_seen[bit_index]) begin
                unknown_seen[bit_index] = 1'b1;
                fail($sformatf("output bit %0d unknown at edge %0d (%s)", bit_index, edge_count, scenario));
            end
        if (valid && last_valid)
            fail($sformatf("VALID longer than one cycle at edge %0d (%s)", edge_count, scenario));
        if (lost && last_lost)
            fail($sformatf("LOST longer than one cycle at edge %0d (%s)", edge_count, scenario));
        if (polq !== last_polq && !(rst && last_rst))
            fail($sformatf("POLQ moved outside RST at edge %0d (%s)", edge_count, scenario));
        if (trimq !== last_trimq && !rst)
            fail($sformatf("TRIMQ moved with RST low at edge %0d (%s)", edge_count, scenario));
        if (rst && trimq !== trim_sampled)
            fail($sformatf("TRIMQ %0d while RST is high, TRIM was %0d at edge %0d (%s)", trimq, trim_sampled, edge_count, scenario));
        if (inj !== last_inj && !(rst && last_rst) && !(busy && !last_busy))
            fail($sformatf("INJ moved outside RST and not at the start of a conversion at edge %0d (%s)", edge_count, scenario));
        if (inj && !mode && !rst)
            fail($sformatf("INJ high outside test mode at edge %0d (%s)", edge_count, scenario));
        if (run && (track || rst || clamp))
            fail($sformatf("RUN together with TRACK, RST or CLAMP at edge %0d (%s)", edge_count, scenario));
        if ((run || rst || clamp || prech || !track) && !busy)
            fail($sformatf("RUN, RST, CLAMP, PRECH or a hold with BUSY low at edge %0d (%s)", edge_count, scenario));
        if (prech && !clamp)
            fail($sformatf("PRECH without CLAMP at edge %0d (%s)", edge_count, scenario));
        if (track && !last_track && !(clamp && !last_clamp) && !(rst && !last_rst))
            fail($sformatf("TRACK rose without RST or CLAMP at edge %0d (%s)", edge_count, scenario));
        if (!track && last_track && !(run && !last_run))
            fail($sformatf("TRACK fell without RUN at edge %0d (%s)", edge_count, scenario));
    endtask

    // Stimulus runs 1 ns after the falling edge, when the recorder is done
    task automatic step();
        @(negedge clk);
        #1;
    endtask

    task automatic wait_edge(input integer target);
        if (edge_count > target)
            fail($sformatf("bench aim: edge %0d already passed at %0d", target, edge_count));
        while (edge_count < target)
            step();
    endtask

    task automatic wait_idle(input integer margin);
        integer waited;
        waited = 0;
        while (busy !== 1'b0 && waited < WAIT_LIMIT) begin
            step();
            waited++;
        end
        if (busy !== 1'b0)
            fail($sformatf("BUSY still high %0d cycles later at edge %0d", WAIT_LIMIT, edge_count));
        repeat (margin) step();
    endtask

    // Raise TRIG with a hit for width cycles; sampled is the edge that first sees it
    task automatic pulse(input real charge_fc, input integer width, output integer sampled);
        sampled = edge_count + 1;
        if (charge_fc != 0.0)
            model.hit(charge_fc);
        trig = 1'b1;
        repeat (width) step();
        trig = 1'b0;
    endtask

    task automatic pulse_at(input integer sampled, input real charge_fc, input integer width);
        integer actual;
        wait_edge(sampled - 1);
        pulse(charge_fc, width, actual);
    endtask

    // Expected widths, with settings of 0 taken as 1
    function automatic integer at_least_one(input integer value);
        return value < 1 ? 1 : value;
    endfunction

    // RST width
    // In test mode the plate must return on an edge inside RST, which needs
    // at least 2 cycles of RST, so shorter settings are expected to stretch.
    function automatic integer rst_cycles(input logic long_reset, input logic after_overflow);
        integer width;
        if (long_reset)
            return LONG_RST;
        width = at_least_one(rwid);
        if (mode && width < TEST_RST)
            width = TEST_RST;
        if (after_overflow && width < OVF_RST)
            width = OVF_RST;
        return width;
    endfunction

    function automatic integer clamp_cycles(input logic long_reset);
        return long_reset ? LONG_CLAMP : at_least_one(cwid);
    endfunction

    function automatic integer reset_cycles(input logic long_reset, input logic after_overflow);
        integer width;
        width = rst_cycles(long_reset, after_overflow);
        if (clamp_cycles(long_reset) > width)
            width = clamp_cycles(long_reset);
        return width;
    endfunction

    // Expected count from the comparator as sampled after RUN rose
    // The comparator has tripped when cmp differs from polq (the model's
    // convention). The count stops on the cycle in which the second
    // synchroniser stage first shows a change.
    task automatic expect_count(input integer run_edge, input logic polarity_now, output integer stop,
                                output integer want_code, output logic want_unf, output logic want_ovf);
        logic start;
        start = cmp_at[run_edge - SYNC_CYCLES];
        want_unf = 1'b0;
        want_ovf = 1'b0;
        stop = -1;
        if (start !== polarity_now) begin
            stop = 0;
            want_unf = 1'b1;
            want_code = 0;
            return;
        end
        for (int count = 0; count <= COUNT_LAG + FULL_CODE && stop < 0; count++)
            if (cmp_at[run_edge + count - 1] !== start)
                stop = count;
        if (stop < 0) begin
            stop = COUNT_LAG + FULL_CODE;
            want_ovf = 1'b1;
            want_code = FULL_CODE;
        end else if (stop < COUNT_LAG) begin
            want_unf = 1'b1;
            want_code = 0;
        end else begin
            want_code = stop - COUNT_LAG;
        end
    endtask

    // Check one conversion from its trigger to the end of its reset
    // A restart_edge of -1 means that no later trigger restarted the reset.
    task automatic judge(input string name, input real charge_fc, input integer sampled, input integer index,
                         input integer kind, input logic want_pile, input logic long_reset,
                         input integer restart_edge);
        integer busy_up, run_up, stop, want_code, run_down, rst_up, busy_down, nominal;
        real signal_fc;
        logic want_unf, want_ovf;

        busy_up = sampled + SYNC_CYCLES;
        check_edge($sformatf("%s: BUSY rises", name), event_at(BUSY_UP, index), busy_up);
        run_up = busy_up + at_least_one(nhold);
        check_edge($sformatf("%s: TRACK falls", name), event_at(TRACK_DOWN, index), run_up);
        check_edge($sformatf("%s: RUN rises", name), event_at(RUN_UP, index), run_up);

        expect_count(run_up, polarity, stop, want_code, want_unf, want_ovf);
        run_down = run_up + stop + 1;
        check_edge($sformatf("%s: RUN falls", name), event_at(RUN_DOWN, index), run_down);
        check_edge($sformatf("%s: VALID", name), event_at(VALID_UP, index), run_down);
        if (event_at(VALID_UP, index) >= 0) begin
            check_value($sformatf("%s: CODE", name), result_code[index], want_code);
            check_value($sformatf("%s: OVF", name), result_ovf[index], want_ovf);
            check_value($sformatf("%s: UNF", name), result_unf[index], want_unf);
            check_value($sformatf("%s: PILE", name), result_pile[index], want_pile);
        end

        // Transfer against 8 + Q/fC
        signal_fc = polarity ? -charge_fc : charge_fc;
        nominal = PEDESTAL + $rtoi(signal_fc + (signal_fc < 0.0 ? -0.5 : 0.5));
        case (kind)
            NOMINAL: begin
                checks++;
                if (want_unf || want_ovf || want_code < nominal - CODE_TOLERANCE || want_code > nominal + CODE_TOLERANCE)
                    fail($sformatf("%s: code %0d (unf %0d, ovf %0d) for %0.1f fC, expected %0d +- %0d",
                                   name, want_code, want_unf, want_ovf, signal_fc, nominal, CODE_TOLERANCE));
            end
            UNDER: check(want_unf && want_code == 0, $sformatf("%s: %0.1f fC of the wrong polarity gave code %0d without UNF", name, signal_fc, want_code));
            OVER: check(want_ovf && want_code == FULL_CODE, $sformatf("%s: %0.1f fC gave code %0d without OVF", name, signal_fc, want_code));
            default: ;
        endcase
        $display("  %s: count %0d, code %0d, ovf %0d, unf %0d, pile %0d, nominal %0d",
                 name, stop, want_code, want_ovf, want_unf, want_pile, nominal);

        // Reset after the count
        rst_up = run_down + at_least_one(rdly);
        check_edge($sformatf("%s: RST rises", name), event_at(RST_UP, index), rst_up);
        check_edge($sformatf("%s: CLAMP rises", name), event_at(CLAMP_UP, index), rst_up);
        check_edge($sformatf("%s: TRACK rises", name), event_at(TRACK_UP, index), rst_up);
        check_edge($sformatf("%s: RST falls", name), event_at(RST_DOWN, index), rst_up + rst_cycles(long_reset, want_ovf));
        if (long_reset) begin
            check_edge($sformatf("%s: PRECH rises", name), event_at(PRECH_UP, index), rst_up);
            check_edge($sformatf("%s: PRECH falls", name), event_at(PRECH_DOWN, index), rst_up + LONG_CLAMP);
        end
        if (restart_edge < 0) begin
            check_edge($sformatf("%s: CLAMP falls", name), event_at(CLAMP_DOWN, index), rst_up + clamp_cycles(long_reset));
            busy_down = rst_up + reset_cycles(long_reset, want_ovf) + SETTLE;
            check_edge($sformatf("%s: BUSY falls", name), event_at(BUSY_DOWN, index), busy_down);
        end
    endtask

    // Convert one hit and check it
    task automatic convert(input string name, input real charge_fc, input integer kind, output integer sampled);
        convert_as(name, charge_fc, charge_fc, kind, sampled);
    endtask

    task automatic convert_as(input string name, input real hit_fc, input real charge_fc, input integer kind,
                              output integer sampled);
        scenario = name;
        wait_idle(30);
        clear_events();
        pulse(hit_fc, 5, sampled);
        wait_idle(2);
        judge(name, charge_fc, sampled, 0, kind, 1'b0, 1'b0, -1);
        check_value($sformatf("%s: VALID strobes", name), event_total[VALID_UP], 1);
        check_value($sformatf("%s: LOST pulses", name), event_total[LOST_UP], 0);
        check_value($sformatf("%s: PRECH pulses", name), event_total[PRECH_UP], 0);
    endtask

    task automatic convert_only(input string name, input real charge_fc, input integer kind);
        integer sampled;
        convert(name, charge_fc, kind, sampled);
    endtask

    // Sweep the trim across the hold inside RST
    // The model's comparator output only moves when the hold crosses the
    // threshold, so after polq changes it keeps the old polarity's level.
    // Trim codes 0 and 31 place the threshold on both sides of the hold and
    // leave the output at the new polarity's level.
    task automatic sweep_trim(input string name, input logic new_pol);
        set_trim(name, 5'd0);
        set_trim(name, 5'd31);
        set_trim(name, home_trim(new_pol));
    endtask

    // Trim of each polarity
    // The model's threshold is symmetric about its trim_code of 17, so holes
    // take 18 where electrons take the datasheet's 16.
    function automatic logic [4:0] home_trim(input logic hole_mode);
        return hole_mode ? TRIM_HOLES : TRIM_ELECTRONS;
    endfunction

    task automatic set_trim(input string name, input logic [4:0] value);
        trim = value;
        repeat (3) step();
        check(rst === 1'b1, $sformatf("%s: trim sweep ran outside RST", name));
        check_value($sformatf("%s: TRIMQ follows TRIM inside RST", name), trimq, value);
    endtask

    // Check a long reset that started on edge start
    task automatic long_reset(input string name, input integer start, input logic sweep);
        mode = test;
        if (sweep) begin
            wait_edge(start + 5);
            sweep_trim(name, pol);
        end
        wait_edge(start + LONG_RST + 20);

        // Move TRIM with RST low, which TRIMQ must ignore
        trim = 5'd20;
        repeat (4) step();
        check_value($sformatf("%s: TRIMQ holds with RST low", name), trimq, home_trim(pol));
        trim = home_trim(pol);

        wait_idle(2);
        check_edge($sformatf("%s: RST falls", name), last_event(RST_DOWN), start + LONG_RST);
        check_edge($sformatf("%s: CLAMP falls", name), last_event(CLAMP_DOWN), start + LONG_CLAMP);
        check_edge($sformatf("%s: PRECH falls", name), last_event(PRECH_DOWN), start + LONG_CLAMP);
        check_edge($sformatf("%s: BUSY falls", name), last_event(BUSY_DOWN), start + LONG_CLAMP + SETTLE);
        check_value($sformatf("%s: POLQ", name), polq, pol);
        check_value($sformatf("%s: INJ at rest", name), inj, test & ~pol);
    endtask

    // Change POL or TEST while idle and check the long reset that follows
    task automatic change_idle(input string name, input logic new_pol, input logic new_test);
        integer sampled;
        scenario = name;
        wait_idle(30);
        clear_events();
        sampled = edge_count + 1;
        pol = new_pol;
        test = new_test;
        wait_edge(sampled + SYNC_CYCLES + 1);
        check_edge($sformatf("%s: RST rises", name), event_at(RST_UP, 0), sampled + SYNC_CYCLES);
        check_edge($sformatf("%s: CLAMP rises", name), event_at(CLAMP_UP, 0), sampled + SYNC_CYCLES);
        check_edge($sformatf("%s: PRECH rises", name), event_at(PRECH_UP, 0), sampled + SYNC_CYCLES);
        check_edge($sformatf("%s: BUSY rises", name), event_at(BUSY_UP, 0), sampled + SYNC_CYCLES);
        long_reset(name, sampled + SYNC_CYCLES, new_pol != polarity);
        polarity = pol;
        if (event_total[POLQ_MOVE] > 0)
            check(event_at(POLQ_MOVE, 0) > event_at(RST_UP, 0) && event_at(POLQ_MOVE, 0) < event_at(RST_DOWN, 0),
                  $sformatf("%s: POLQ moved at edge %0d, outside RST", name, event_at(POLQ_MOVE, 0)));
    endtask

    // Change POL or TEST while idle and trigger once RST of the long reset fell
    task automatic long_restart(input string name, input logic new_pol, input logic new_test, input integer offset);
        integer sampled, start, rise;
        scenario = name;
        wait_idle(30);
        clear_events();
        sampled = edge_count + 1;
        pol = new_pol;
        test = new_test;
        start = sampled + SYNC_CYCLES;
        rise = start + offset;
        pulse_at(rise - 1, 12.0, 5);
        check_edge($sformatf("%s: LOST", name), event_at(LOST_UP, 0), rise + 1);
        long_reset(name, rise + 1, 1'b0);
        polarity = pol;
        check_edge($sformatf("%s: RST rises", name), event_at(RST_UP, 0), start);
        check_edge($sformatf("%s: RST falls first", name), event_at(RST_DOWN, 0), start + LONG_RST);
        check_edge($sformatf("%s: RST rises again", name), event_at(RST_UP, 1), rise + 1);
        check_value($sformatf("%s: PRECH pulses", name), event_total[PRECH_UP], 1);
        check_value($sformatf("%s: LOST pulses", name), event_total[LOST_UP], 1);
        check_value($sformatf("%s: VALID strobes", name), event_total[VALID_UP], 0);
    endtask

    // Change POL or TEST during the hold of a conversion
    // The conversion must finish in the old setting and be followed by a
    // long reset in which the new one is taken.
    task automatic change_during(input string name, input real charge_fc, input logic new_pol, input logic new_test);
        integer sampled;
        scenario = name;
        wait_idle(30);
        clear_events();
        pulse(charge_fc, 5, sampled);
        wait_edge(sampled + 20);
        pol = new_pol;
        test = new_test;
        while (rst !== 1'b1)
            step();
        check_value($sformatf("%s: POLQ at the end of the count", name), polq, polarity);
        check_value($sformatf("%s: INJ moves before the reset", name), event_total[INJ_MOVE], 0);
        long_reset(name, event_at(RST_UP, 0), new_pol != polarity);
        judge(name, charge_fc, sampled, 0, NOMINAL, 1'b0, 1'b1, -1);
        polarity = pol;
    endtask

    // Change POL in the short reset after a conversion
    // The count has ended with the old setting, so the short reset runs out
    // without taking POL and a long reset follows at once.
    task automatic change_in_reset(input string name, input real charge_fc, input logic new_pol);
        integer sampled, rst_up, start;
        scenario = name;
        wait_idle(30);
        clear_events();
        pulse(charge_fc, 5, sampled);
        wait_edge(sampled + SYNC_CYCLES + at_least_one(nhold) + 2);
        while (run === 1'b1)
            step();
        pol = new_pol;
        while (rst !== 1'b1)
            step();
        rst_up = event_at(RST_UP, 0);
        start = rst_up + reset_cycles(1'b0, 1'b0) + SETTLE;
        wait_edge(start - 1);
        check_value($sformatf("%s: POLQ before the long reset", name), polq, polarity);
        check_value($sformatf("%s: POLQ moves before the long reset", name), event_total[POLQ_MOVE], 0);
        check_value($sformatf("%s: PRECH pulses in the short reset", name), event_total[PRECH_UP], 0);
        judge(name, charge_fc, sampled, 0, NOMINAL, 1'b0, 1'b0, start);
        check_edge($sformatf("%s: CLAMP falls", name), event_at(CLAMP_DOWN, 0), rst_up + clamp_cycles(1'b0));
        wait_edge(start + 1);
        check_edge($sformatf("%s: long RST rises", name), event_at(RST_UP, 1), start);
        check_edge($sformatf("%s: PRECH rises", name), event_at(PRECH_UP, 0), start);
        check_value($sformatf("%s: BUSY falls before the long reset", name), event_total[BUSY_DOWN], 0);
        long_reset(name, start, new_pol != polarity);
        polarity = pol;
        check_edge($sformatf("%s: POLQ moves", name), event_at(POLQ_MOVE, 0), start + 1);
    endtask

    // Check every output against its value while rst_n is low
    task automatic check_reset_values(input string name);
        check_value($sformatf("%s: TRACK", name), track, 1);
        check_value($sformatf("%s: RUN", name), run, 0);
        check_value($sformatf("%s: RST", name), rst, 1);
        check_value($sformatf("%s: CLAMP", name), clamp, 1);
        check_value($sformatf("%s: INJ", name), inj, 0);
        check_value($sformatf("%s: POLQ", name), polq, 0);
        check_value($sformatf("%s: PRECH", name), prech, 1);
        check_value($sformatf("%s: TRIMQ", name), trimq, 0);
        check_value($sformatf("%s: CODE", name), code, 0);
        check_value($sformatf("%s: VALID", name), valid, 0);
        check_value($sformatf("%s: BUSY", name), busy, 1);
        check_value($sformatf("%s: OVF", name), ovf, 0);
        check_value($sformatf("%s: UNF", name), unf, 0);
        check_value($sformatf("%s: PILE", name), pile, 0);
        check_value($sformatf("%s: LOST", name), lost, 0);
    endtask

    // Release rst_n between edges and check the long reset that follows
    // A release in the cycle after edge n behaves as a long reset started on
    // edge n, so RST falls on edge n + 350.
    task automatic release_reset(input string name);
        integer start;
        scenario = name;
        clear_events();
        start = edge_count;
        rst_n = 1'b1;
        step();
        monitoring = 1'b1;
        long_reset(name, start, pol);
        polarity = pol;
        check_value($sformatf("%s: VALID strobes", name), event_total[VALID_UP], 0);
    endtask

    // Convert a hit and raise a second trigger whose synchronised rise opens
    // the cycle after edge sampled + offset
    task automatic second_trigger(input string name, input real charge_fc, input integer offset, input integer aim);
        integer sampled, rise, found, restart_edge, run_down, rst_up, rst_down, busy_down;
        scenario = name;
        wait_idle(30);
        clear_events();
        pulse(charge_fc, 1, sampled);
        rise = sampled + offset;
        pulse_at(rise - 1, 12.0, 1);
        wait_idle(2);
        if (event_total[BUSY_UP] > 1 || event_total[VALID_UP] > 1)
            wait_idle(2);

        // Class from the edges seen
        run_down = event_at(RUN_DOWN, 0);
        rst_up = event_at(RST_UP, 0);
        rst_down = event_at(RST_DOWN, 0);
        busy_down = rst_up + reset_cycles(1'b0, 1'b0) + SETTLE;
        if (rise < run_down)
            found = PILED;
        else if (rise < rst_down)
            found = LOST_KEPT;
        else if (rise < busy_down)
            found = LOST_RESTART;
        else
            found = ACCEPTED;
        check_value($sformatf("%s: class of the second trigger (0 pile, 1 lost, 2 lost and restart, 3 accepted)", name), found, aim);

        restart_edge = found == LOST_RESTART ? rise + 1 : -1;
        judge(name, charge_fc, sampled, 0, found == PILED ? FREE : NOMINAL, found == PILED, 1'b0, restart_edge);
        check_value($sformatf("%s: LOST pulses", name), event_total[LOST_UP], found == LOST_KEPT || found == LOST_RESTART);
        if (found == LOST_KEPT || found == LOST_RESTART)
            check_edge($sformatf("%s: LOST", name), event_at(LOST_UP, 0), rise + 1);
        check_value($sformatf("%s: VALID strobes", name), event_total[VALID_UP], found == ACCEPTED ? 2 : 1);

        if (found == LOST_RESTART) begin
            check_value($sformatf("%s: RST pulses", name), event_total[RST_UP], 2);
            check_edge($sformatf("%s: RST rises again", name), event_at(RST_UP, 1), restart_edge);
            check_edge($sformatf("%s: RST falls again", name), event_at(RST_DOWN, 1), restart_edge + rst_cycles(1'b0, 1'b0));
            check_edge($sformatf("%s: CLAMP falls", name), last_event(CLAMP_DOWN), restart_edge + clamp_cycles(1'b0));
            if (restart_edge > rst_up + clamp_cycles(1'b0))
                check_edge($sformatf("%s: CLAMP rises again", name), event_at(CLAMP_UP, 1), restart_edge);
            check_edge($sformatf("%s: BUSY falls", name), event_at(BUSY_DOWN, 0),
                       restart_edge + reset_cycles(1'b0, 1'b0) + SETTLE);
        end else if (found == ACCEPTED) begin
            judge($sformatf("%s, second hit", name), 12.0, rise - 1, 1, NOMINAL, 1'b0, 1'b0, -1);
        end else begin
            check_value($sformatf("%s: RST pulses", name), event_total[RST_UP], 1);
        end
    endtask

    // Trigger so that the conversion would start lead cycles before the idle reset
    task automatic idle_case(input string name, input integer lead, input logic want_accept);
        integer busy_down, sampled, reset_edge;
        convert_only($sformatf("%s, conversion before", name), 48.0, NOMINAL);
        scenario = name;
        busy_down = last_event(BUSY_DOWN);
        clear_events();
        reset_edge = busy_down + IDLE_WAIT;
        sampled = reset_edge - SYNC_CYCLES - lead;
        pulse_at(sampled, 48.0, 5);
        wait_idle(2);
        if (want_accept) begin
            judge(name, 48.0, sampled, 0, NOMINAL, 1'b0, 1'b0, -1);
            check_value($sformatf("%s: VALID strobes", name), event_total[VALID_UP], 1);
            check_value($sformatf("%s: LOST pulses", name), event_total[LOST_UP], 0);
        end else begin
            check_edge($sformatf("%s: idle RST rises", name), event_at(RST_UP, 0), reset_edge);
            check_edge($sformatf("%s: BUSY rises", name), event_at(BUSY_UP, 0), reset_edge);
            check_edge($sformatf("%s: LOST", name), event_at(LOST_UP, 0), sampled + SYNC_CYCLES);
            check_value($sformatf("%s: LOST pulses", name), event_total[LOST_UP], 1);
            check_value($sformatf("%s: RST pulses", name), event_total[RST_UP], 1);
            check_value($sformatf("%s: VALID strobes", name), event_total[VALID_UP], 0);
            check_edge($sformatf("%s: BUSY falls", name), event_at(BUSY_DOWN, 0), reset_edge + reset_cycles(1'b0, 1'b0) + SETTLE);
        end
    endtask

    // Let the idle timer fire twice without triggers
    task automatic idle_quiet(input string name);
        integer busy_down, reset_edge;
        convert_only($sformatf("%s, conversion before", name), 48.0, NOMINAL);
        scenario = name;
        busy_down = last_event(BUSY_DOWN);
        clear_events();
        for (int round = 0; round < 2; round++) begin
            reset_edge = busy_down + IDLE_WAIT;
            wait_edge(reset_edge + 2);
            wait_idle(2);
            check_edge($sformatf("%s %0d: BUSY rises", name, round), event_at(BUSY_UP, round), reset_edge);
            check_edge($sformatf("%s %0d: RST rises", name, round), event_at(RST_UP, round), reset_edge);
            check_edge($sformatf("%s %0d: CLAMP rises", name, round), event_at(CLAMP_UP, round), reset_edge);
            check_edge($sformatf("%s %0d: RST falls", name, round), event_at(RST_DOWN, round), reset_edge + rst_cycles(1'b0, 1'b0));
            check_edge($sformatf("%s %0d: CLAMP falls", name, round), event_at(CLAMP_DOWN, round), reset_edge + clamp_cycles(1'b0));
            busy_down = reset_edge + reset_cycles(1'b0, 1'b0) + SETTLE;
            check_edge($sformatf("%s %0d: BUSY falls", name, round), event_at(BUSY_DOWN, round), busy_down);
        end
        check_value($sformatf("%s: PRECH pulses", name), event_total[PRECH_UP], 0);
        check_value($sformatf("%s: VALID strobes", name), event_total[VALID_UP], 0);
        check_value($sformatf("%s: RUN pulses", name), event_total[RUN_UP], 0);
    endtask

    // Overflow and a hit 10 us after it
    task automatic overflow_case(input string name, input real charge_fc, input real next_fc);
        integer sampled, next_sampled;
        convert(name, charge_fc, OVER, sampled);
        checks++;
        if (event_at(BUSY_DOWN, 0) - event_at(BUSY_UP, 0) > MAX_FULL_BUSY)
            fail($sformatf("%s: BUSY high for %0d cycles, more than %0d", name,
                           event_at(BUSY_DOWN, 0) - event_at(BUSY_UP, 0), MAX_FULL_BUSY));
        clear_events();
        next_sampled = sampled + HIT_SPACING;
        pulse_at(next_sampled, next_fc, 5);
        wait_idle(2);
        judge($sformatf("%s, hit 10 us later", name), next_fc, next_sampled, 0, NOMINAL, 1'b0, 1'b0, -1);
        check_value($sformatf("%s, hit 10 us later: LOST pulses", name), event_total[LOST_UP], 0);
    endtask

    // Test-mode conversion: the trigger steps INJ, which returns inside RST
    task automatic inject(input string name);
        integer sampled, back;
        convert_as(name, 0.0, polarity ? -INJECTED_FC : INJECTED_FC, NOMINAL, sampled);
        check_value($sformatf("%s: INJ moves", name), event_total[INJ_MOVE], 2);
        check_edge($sformatf("%s: INJ steps", name), event_at(INJ_MOVE, 0), sampled + SYNC_CYCLES);
        back = event_at(INJ_MOVE, 1);
        checks++;
        if (back <= event_at(RST_UP, 0) || back >= event_at(RST_DOWN, 0))
            fail($sformatf("%s: INJ returned at edge %0d, outside RST (edges %0d to %0d)", name,
                           back, event_at(RST_UP, 0), event_at(RST_DOWN, 0)));
    endtask

    // Assert rst_n between edges during a count
    task automatic reset_during(input string name, input real charge_fc);
        integer sampled;
        scenario = name;
        wait_idle(30);
        clear_events();
        pulse(charge_fc, 5, sampled);
        wait_edge(sampled + SYNC_CYCLES + at_least_one(nhold) + 20);
        check(run === 1'b1, $sformatf("%s: not counting when rst_n falls", name));
        #2 rst_n = 1'b0;
        monitoring = 1'b0;
        #1 check_reset_values($sformatf("%s, at once", name));
        repeat (5) step();
        check_reset_values($sformatf("%s, 5 cycles later", name));
        check_value($sformatf("%s: VALID strobes", name), event_total[VALID_UP], 0);
        release_reset(name);
    endtask

    task automatic set_all(input logic [7:0] hold_cycles, input logic [3:0] delay_cycles,
                           input logic [3:0] rst_width, input logic [7:0] clamp_width);
        nhold = hold_cycles;
        rdly = delay_cycles;
        rwid = rst_width;
        cwid = clamp_width;
    endtask

    // Convert one hit with one setting changed, then restore the defaults
    task automatic with_setting(input string name, input integer which, input integer value, input real charge_fc, input integer kind);
        case (which)
            0: nhold = value;
            1: rdly = value;
            2: rwid = value;
            3: cwid = value;
        endcase
        convert_only(name, charge_fc, kind);
        set_all(NHOLD, RDLY, RWID, CWID);
    endtask

    // Time-out by simulated time
    initial begin
        #(TIME_LIMIT_NS);
        $display("error: simulated time limit reached at %0t", $time);
        $finish;
    end

    integer reference, run_up_offset, run_down_offset, rst_up_offset, rst_down_offset, busy_down_offset;

    initial begin
        clear_events();

        // Power up with rst_n
        $display("logic: power-up");
        repeat (10) step();
        check_reset_values("rst_n low");
        release_reset("power-up");

        // Convert across the range, electrons
        $display("logic: electrons across the range");
        convert_only("0 fC electrons", 0.0, NOMINAL);
        convert_only("3.6 fC electrons", 3.6, NOMINAL);
        convert_only("12 fC electrons", 12.0, NOMINAL);
        convert_only("48 fC electrons", 48.0, NOMINAL);
        convert_only("120 fC electrons", 120.0, NOMINAL);
        convert_only("240 fC electrons", 240.0, NOMINAL);
        checks++;
        if (event_at(BUSY_DOWN, 0) - event_at(BUSY_UP, 0) > MAX_FULL_BUSY)
            fail($sformatf("240 fC electrons: BUSY high for %0d cycles, more than %0d",
                           event_at(BUSY_DOWN, 0) - event_at(BUSY_UP, 0), MAX_FULL_BUSY));

        // Convert out of range, electrons
        $display("logic: wrong polarity and overflow, electrons");
        convert_only("-48 fC in electron mode", -48.0, UNDER);
        convert_only("-20 fC in electron mode", -20.0, UNDER);
        convert_only("-12 fC in electron mode", -12.0, UNDER);
        convert_only("-10 fC in electron mode", -10.0, FREE);
        overflow_case("480 fC electrons", 480.0, 48.0);

        // Change to holes
        $display("logic: POL change while idle");
        change_idle("POL to holes", 1'b1, 1'b0);

        // Convert across the range, holes
        $display("logic: holes across the range");
        convert_only("0 fC holes", 0.0, NOMINAL);
        convert_only("3.6 fC holes", -3.6, NOMINAL);
        convert_only("12 fC holes", -12.0, NOMINAL);
        convert_only("48 fC holes", -48.0, NOMINAL);
        convert_only("120 fC holes", -120.0, NOMINAL);
        convert_only("240 fC holes", -240.0, NOMINAL);

        // Convert out of range, holes
        $display("logic: wrong polarity and overflow, holes");
        convert_only("48 fC in hole mode", 48.0, UNDER);
        convert_only("20 fC in hole mode", 20.0, UNDER);
        overflow_case("480 fC holes", -480.0, -48.0);

        // Reset during a count
        $display("logic: rst_n during a count");
        reset_during("rst_n in a hole count", -120.0);
        convert_only("48 fC holes after rst_n", -48.0, NOMINAL);

        // Change POL during a conversion and its reset
        $display("logic: POL change during a hold");
        change_during("POL to electrons in a hold", -48.0, 1'b0, 1'b0);
        convert_only("48 fC electrons after POL", 48.0, NOMINAL);
        change_in_reset("POL to holes in a short reset", 48.0, 1'b1);
        convert_only("48 fC holes after POL", -48.0, NOMINAL);
        change_idle("POL to electrons while idle", 1'b0, 1'b0);

        // Trigger again at each stage of a conversion
        $display("logic: second triggers");
        convert("reference 48 fC", 48.0, NOMINAL, reference);
        run_up_offset = event_at(RUN_UP, 0) - reference;
        run_down_offset = event_at(RUN_DOWN, 0) - reference;
        rst_up_offset = event_at(RST_UP, 0) - reference;
        rst_down_offset = event_at(RST_DOWN, 0) - reference;
        busy_down_offset = event_at(BUSY_DOWN, 0) - reference;
        second_trigger("trigger early in the hold", 48.0, SYNC_CYCLES + 1, PILED);
        second_trigger("trigger on the first rundown cycle", 48.0, run_up_offset, PILED);
        second_trigger("trigger inside the rundown", 48.0, run_up_offset + 40, PILED);
        second_trigger("trigger on the last rundown cycle", 48.0, run_down_offset - 1, PILED);
        second_trigger("trigger in the delay", 48.0, run_down_offset, LOST_KEPT);
        second_trigger("trigger during RST", 48.0, rst_up_offset + 1, LOST_KEPT);
        second_trigger("trigger as RST falls", 48.0, rst_down_offset, LOST_RESTART);
        second_trigger("trigger inside the clamp", 48.0, rst_down_offset + 100, LOST_RESTART);
        second_trigger("trigger on the last wait cycle", 48.0, busy_down_offset - 1, LOST_RESTART);
        second_trigger("trigger on the first idle cycle", 48.0, busy_down_offset, ACCEPTED);
        convert_only("48 fC electrons after the second triggers", 48.0, NOMINAL);

        // Run the idle timer out
        $display("logic: idle timer");
        idle_quiet("idle resets");
        idle_case("trigger a cycle before the idle reset", 1, 1'b1);
        idle_case("trigger tied with the idle reset", 0, 1'b1);
        idle_case("trigger a cycle after the idle reset", -1, 1'b0);

        // Inject in test mode
        $display("logic: test mode");
        change_during("TEST on in a hold", 48.0, 1'b0, 1'b1);
        inject("injection, electrons");
        inject("injection, electrons again");
        change_idle("POL to holes in test mode", 1'b1, 1'b1);
        inject("injection, holes");
        change_idle("POL to electrons in test mode", 1'b0, 1'b1);
        rwid = 4'd0;
        inject("injection, rwid 0");
        rwid = 4'd15;
        inject("injection, rwid 15");
        rwid = RWID;
        long_restart("TEST off, trigger in the clamp", 1'b0, 1'b0, LONG_RST + 10);
        convert_only("48 fC electrons after test mode", 48.0, NOMINAL);

        // Take each setting to its extremes
        $display("logic: settings at their extremes");
        with_setting("nhold 0", 0, 0, 48.0, FREE);
        with_setting("nhold 255", 0, 255, 48.0, FREE);
        with_setting("rdly 0", 1, 0, 48.0, NOMINAL);
        with_setting("rdly 15", 1, 15, 48.0, NOMINAL);
        with_setting("rwid 0", 2, 0, 48.0, NOMINAL);
        with_setting("rwid 0 overflow", 2, 0, 480.0, OVER);
        with_setting("rwid 15", 2, 15, 48.0, NOMINAL);
        with_setting("rwid 15 overflow", 2, 15, 480.0, OVER);
        with_setting("cwid 255", 3, 255, 48.0, NOMINAL);
        with_setting("cwid 0", 3, 0, 48.0, NOMINAL);
        with_setting("cwid 0 overflow", 3, 0, 480.0, OVER);
        convert_only("48 fC electrons after cwid 0", 48.0, NOMINAL);
        set_all(8'd0, 4'd0, 4'd0, 8'd0);
        convert_only("all settings 0", 48.0, FREE);
        set_all(8'd255, 4'd15, 4'd15, 8'd255);
        convert_only("all settings at their maximum", 48.0, FREE);
        set_all(NHOLD, RDLY, RWID, CWID);
        convert_only("48 fC electrons at the defaults", 48.0, NOMINAL);
        convert_only("48 fC electrons at the defaults again", 48.0, NOMINAL);

        // Report
        $display("simulated time = %0t", $time);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
