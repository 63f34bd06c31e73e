// Real-number model of the analog channel

`timescale 1ns/1ps

module channel_model (
    input  logic       track,
    input  logic       run,
    input  logic       rst,
    input  logic       clamp,
    input  logic       inj,
    input  logic       polq,
    input  logic [4:0] trimq,
    output logic       cmp
);

    // Block figures at the typical corner, electrons
    // The defaults are the transfer bench's figures at tt (signoff sim
    // signoff/channel.toml transfer --corner tt). A bench replaces any of them
    // with a plusarg of the same name.
    real cf_pf          = 0.80591;   // CSA feedback capacitance seen by the charge
    real shaper_gain    = 1.1837;   // CR-RC peak over the CSA step, referred to the hold
    real peak_ns        = 646.0;    // shaper peaking time
    real track_ns       = 324.5;    // track pole of the hold
    real baseline_mv    = 1.165;    // hold past the baseline with no charge while tracking, towards the signal
    real track_step_mv  = 0.062;    // step on the hold as TRACK falls, towards the signal
    real track_step_per_v = 0.0045;  // rise of that step with the level held, in V/V
    real slope_mv_ns    = 0.1306;   // rundown with the hold at the baseline
    real slope_per_v    = 0.0317;   // rundown's relative change per volt of hold signal
    real ref_direct_gain = -0.0161;  // VBL pulled towards the signal by the hold, directly
    real ref_slow_gain  = 0.0128;   // and through the reference's filter
    real ref_slow_ns    = 2000.0;
    real threshold_mv   = -21.77;    // comparator threshold at trim_code, towards the signal
    real delay_ns       = 262.8;    // comparator decision after the hold passes the threshold
    real trim_step_mv   = 1.559;    // threshold step for one trim code
    real trim_code      = 17.0;     // trim code of threshold_mv
    real cinj_ff        = 200.0;    // injection capacitor
    real vinj_v         = 0.24;     // injection level
    real enc_e          = 0.0;      // noise at the input, electrons rms
    real step_ns        = 0.5;      // integration step
    integer seed        = 1;

    // Front end's large-signal gain, relative to shaper_gain, at CSA steps in mV
    localparam int TABLE = 5;
    real front_mv[TABLE]   = '{7.445, 37.23, 111.67, 198.53, 310.21};
    real front_gain[TABLE] = '{0.9616, 0.9744, 1.0, 1.0118, 1.0125};

    localparam real ELECTRON_FC = 1.602177e-4;

    // Analog state in volts, positive towards the signal of the selected polarity
    real csa;           // CSA output step since its reset
    real shaper_cd;     // what the coupling capacitor holds of the CSA output
    real shaper;        // shaper output above its baseline
    real hold;          // hold above the baseline
    real ref_slow;      // the hold through the reference's filter
    logic past;         // hold beyond the threshold
    logic decided;      // the comparator's view of past, after its delay
    logic inj_seen;
    logic tracking;     // TRACK at the last step

    // Read the block figures
    initial begin
        void'($value$plusargs("cf_pf=%f", cf_pf));
        for (int k = 0; k < TABLE; k++) begin
            real entry;
            if ($value$plusargs($sformatf("front_mv_%0d=%%f", k + 1), entry))
                front_mv[k] = entry;
            if ($value$plusargs($sformatf("front_gain_%0d=%%f", k + 1), entry))
                front_gain[k] = entry;
        end
        void'($value$plusargs("shaper_gain=%f", shaper_gain));
        void'($value$plusargs("peak_ns=%f", peak_ns));
        void'($value$plusargs("track_ns=%f", track_ns));
        void'($value$plusargs("baseline_mv=%f", baseline_mv));
        void'($value$plusargs("track_step_mv=%f", track_step_mv));
        void'($value$plusargs("track_step_per_v=%f", track_step_per_v));
        void'($value$plusargs("slope_mv_ns=%f", slope_mv_ns));
        void'($value$plusargs("slope_per_v=%f", slope_per_v));
        void'($value$plusargs("ref_direct_gain=%f", ref_direct_gain));
        void'($value$plusargs("ref_slow_gain=%f", ref_slow_gain));
        void'($value$plusargs("ref_slow_ns=%f", ref_slow_ns));
        void'($value$plusargs("threshold_mv=%f", threshold_mv));
        void'($value$plusargs("delay_ns=%f", delay_ns));
        void'($value$plusargs("trim_step_mv=%f", trim_step_mv));
        void'($value$plusargs("trim_code=%f", trim_code));
        void'($value$plusargs("cinj_ff=%f", cinj_ff));
        void'($value$plusargs("vinj_v=%f", vinj_v));
        void'($value$plusargs("enc_e=%f", enc_e));
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("seed=%d", seed));
    end

    // Interpolate the front end's gain for a CSA step
    function automatic real front_end_gain(input real step_v);
        real size_mv;
        size_mv = 1.0e3 * (step_v < 0.0 ? -step_v : step_v);
        if (size_mv <= front_mv[0])
            return front_gain[0];
        for (int k = 1; k < TABLE; k++)
            if (size_mv <= front_mv[k])
                return front_gain[k - 1] + (front_gain[k] - front_gain[k - 1]) * (size_mv - front_mv[k - 1]) / (front_mv[k] - front_mv[k - 1]);
        return front_gain[TABLE - 1];
    endfunction

    // Charge a hit, in fC, positive for electrons
    // The CSA integrates it at once; its noise is a Gaussian of the ENC.
    task automatic hit(input real charge_fc);
        real signal_fc, step_v;
        signal_fc = (polq ? -charge_fc : charge_fc) + enc_e * ELECTRON_FC * $dist_normal(seed, 0, 1000000) / 1.0e6;
        step_v = signal_fc * 1.0e-15 / (cf_pf * 1.0e-12);
        if (!rst)
            csa = csa + step_v * front_end_gain(step_v);
    endtask

    // Step the injection plate
    // A falling plate injects electrons and a rising one holes; steps during
    // RST are lost in the reset.
    always @(inj) begin
        if (inj_seen && !rst)
            hit(inj ? -cinj_ff * vinj_v : cinj_ff * vinj_v);
        inj_seen = 1'b1;
    end

    // Threshold at the latched trim code
    // A larger code moves the threshold towards the rundown for electrons
    // and away from it for holes.
    function automatic real threshold_v();
        real offset;
        offset = (real'(trimq) - trim_code) * trim_step_mv;
        return 1.0e-3 * (polq ? threshold_mv + offset : threshold_mv - offset);
    endfunction

    // Comparator output, rising on a trip for electrons and falling for holes
    assign cmp = polq ^ decided;

    // Integrate the chain
    // Each first-order section is stepped exactly for an input held over the
    // step: x += (target - x) * (1 - exp(-dt/tau)).
    initial begin
        real a_shaper, a_track, a_slow, target, held, threshold, margin_old, margin_new, crossing;
        csa = 0.0;
        shaper_cd = 0.0;
        shaper = 0.0;
        hold = 1.0e-3 * baseline_mv;
        ref_slow = hold;
        tracking = 1'b1;
        past = 1'b0;
        decided = 1'b0;
        inj_seen = 1'b0;
        #0;
        a_shaper = 1.0 - $exp(-step_ns / peak_ns);
        a_track = 1.0 - $exp(-step_ns / track_ns);
        a_slow = 1.0 - $exp(-step_ns / ref_slow_ns);
        forever begin
            #(step_ns);

            // CSA reset and shaper clamp
            if (rst)
                csa = 0.0;
            if (clamp) begin
                shaper_cd = csa;
                shaper = 0.0;
            end else begin
                target = $exp(1.0) * shaper_gain * (csa - shaper_cd);
                shaper_cd = shaper_cd + (csa - shaper_cd) * a_shaper;
                shaper = shaper + (target - shaper) * a_shaper;
            end

            // Hold: track, keep, or run down
            // The track switch leaves its channel charge on the hold as it opens.
            held = hold;
            if (track)
                hold = hold + (shaper + 1.0e-3 * baseline_mv - hold) * a_track;
            else if (tracking)
                hold = hold + 1.0e-3 * track_step_mv + track_step_per_v * hold;
            tracking = track;
            if (run)
                hold = hold - 1.0e-3 * slope_mv_ns * (1.0 + slope_per_v * hold) * step_ns;

            // VBL follows the hold through the comparator's input pair
            ref_slow = ref_slow + (hold - ref_slow) * a_slow;

            // Comparator decision, delayed from the crossing inside the step
            // A threshold that moves with the trim code crosses at the step's end.
            threshold = threshold_v() - ref_direct_gain * hold - ref_slow_gain * ref_slow;
            margin_old = held - threshold;
            margin_new = hold - threshold;
            if ((margin_new < 0.0) != past) begin
                past = margin_new < 0.0;
                crossing = ((margin_old < 0.0) == past) ? 1.0 : margin_old / (margin_old - margin_new);
                decided <= #(delay_ns - (1.0 - crossing) * step_ns) past;
            end
        end
    end

endmodule
