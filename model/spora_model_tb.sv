// ==============================================================================
//  spora_model_tb.sv         loop scenarios on the model and controller
// ==============================================================================
// vvp build/model/spora_model_tb.vvp +params=FILE +case=NAME [+ndiv=N]
//     [+trace=FILE] [+seed=S] [case plusargs]
//
// cold    cold start with the band search. Prints cold_lock_us, band, cal_fail.
// relock  cold start, then a reference step in lock. Prints relock_us.
//         +step_pct=P    reference frequency step in percent (default 1)
// step    start in a given state with the mode and band forced, then run.
//         Prints step_start_ps, step_peak_ps, step_final_ps, step_settle_us.
//         +band=K        band (default: the band that the search would pick)
//         +mode=M        narrow or wide (default narrow)
//         +vctrl=V       vctrl in V (default: the lock point of the band)
//         +vc1=V         C1 voltage in V (default: equal to vctrl)
//         +phase_ps=P    error of the first feedback edge, positive when it
//                        follows the reference edge (default 100)
//         +cycles=C      reference cycles to run (default 300)
//         The state is set on the falling reference edge at which the pumps
//         are enabled, and the first reference edge follows half a period
//         later. The phase holds exactly if the pumps stayed idle until the
//         first feedback edge.
//
// The trace file gets one line per PFD pair: reference edge time (s), error
// of the feedback edge (s), vctrl (V), wide and lock. The step case traces
// from the set state on, the others from power-up.

`timescale 1ns / 1fs

module spora_model_tb;

    localparam real LOCK_WINDOW  = 20e-12;
    localparam real SETTLED      = 2e-12;
    localparam int  FINAL_PAIRS  = 100;
    localparam real HOLD_NS      = 5000.0;
    localparam real LIMIT_NS     = 40000.0;

    // ==========================================================================
    //  Controller and model
    // ==========================================================================

    logic       reference = 1'b0;
    logic       rst_n     = 1'b0;
    logic       reg_write = 1'b0;
    logic [1:0] reg_addr  = 2'd0;
    logic [7:0] reg_wdata = 8'h00;
    logic [7:0] reg_rdata;
    logic       fb;
    logic       quiet;
    logic       wide_pulse;
    logic       pd;
    logic       pump_en;
    logic       bw_wide;
    logic       preset;
    logic [1:0] level;
    logic [1:0] band;
    logic [2:0] div_code;
    logic [1:0] cp_scale;
    logic       lock;
    logic       cal_fail;

    spora_ctrl ctrl (
        .clk (reference),
        .*
    );

    spora_pll_model model (.*);

    // ==========================================================================
    //  Reference
    // ==========================================================================

    real period_ns = 20.0;
    real last_rise = 0.0;
    real rise_period;
    bit  running = 1'b0;

    // A new period_ns takes effect at the next rising edge.
    initial begin
        wait (running);
        forever begin
            reference   = 1'b1;
            last_rise   = $realtime;
            rise_period = period_ns;
            #(rise_period / 2.0);
            reference = 1'b0;
            #(rise_period / 2.0);
        end
    end

    // ==========================================================================
    //  Record of PFD pairs
    // ==========================================================================

    real pair_times [$];
    real pair_errors [$];
    int  trace_fd = 0;
    bit  tracing  = 1'b1;

    always @(model.pair_done) begin
        pair_times.push_back(model.pair_time);
        pair_errors.push_back(model.pair_error);
        if (trace_fd != 0 && tracing)
            $fdisplay(trace_fd, "%.12e %.6e %.6f %0d %0d", model.pair_time, model.pair_error,
                      model.vctrl_now(), bw_wide === 1'b1, lock === 1'b1);
    end

    // ==========================================================================
    //  Helpers
    // ==========================================================================

    real write_time;

    // The register port is sampled on the falling edge.
    task automatic write_register(input logic [1:0] address, input logic [7:0] data);
        @(posedge reference);
        #2;
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge reference);
        write_time = $realtime;
        #2;
        reg_write = 1'b0;
    endtask

    // lowest band that reaches 34/32 of the target at the window top
    function automatic int search_band(input real target);
        for (int k = 0; k < 4; k++)
            if (model.band_freq(k, model.v_top) >= 34.0 / 32.0 * target) return k;
        return 3;
    endfunction

    function automatic real lock_point(input int k, input real target);
        real low;
        real high;
        low  = 0.0;
        high = model.vdd;
        repeat (60) begin
            if (model.band_freq(k, (low + high) / 2.0) < target) low  = (low + high) / 2.0;
            else                                                 high = (low + high) / 2.0;
        end
        return (low + high) / 2.0;
    endfunction

    // mean error of the last pairs, stopping if they have not settled
    function automatic real final_error(input string what);
        real mean;
        real spread;
        int  first;
        if (pair_errors.size() < FINAL_PAIRS) $fatal(1, "%s: only %0d PFD pairs", what, pair_errors.size());
        first = pair_errors.size() - FINAL_PAIRS;
        mean  = 0.0;
        for (int i = first; i < pair_errors.size(); i++) mean += pair_errors[i] / FINAL_PAIRS;
        spread = 0.0;
        for (int i = first; i < pair_errors.size(); i++)
            if ($abs(pair_errors[i] - mean) > spread) spread = $abs(pair_errors[i] - mean);
        if (spread > SETTLED)
            $fatal(1, "%s: not settled, last %0d errors spread %0.2f ps about %0.2f ps", what, FINAL_PAIRS,
                   spread * 1e12, mean * 1e12);
        return mean;
    endfunction

    // time of the first pair after which every error stays within the lock window
    function automatic real settle_time(input real final_value);
        int last_outside;
        last_outside = -1;
        for (int i = 0; i < pair_errors.size(); i++)
            if ($abs(pair_errors[i] - final_value) > LOCK_WINDOW) last_outside = i;
        if (last_outside + 1 >= pair_errors.size()) $fatal(1, "error never settles within the lock window");
        return pair_times[last_outside + 1];
    endfunction

    // random phases of ring and reference
    task automatic power_up(input int ratio);
        real start_phase;
        start_phase = ratio * ($urandom % 1000000) / 1.0e6;
        #(period_ns * ($urandom % 1000) / 1000.0);
        model.restart(start_phase);
        running = 1'b1;
        repeat (3) @(posedge reference);
        rst_n = 1'b1;
        repeat (3) @(posedge reference);
    endtask

    task automatic finish_run();
        $display("assertion_failures = %0d", model.assertion_failures);
        if (trace_fd != 0) $fclose(trace_fd);
        if (model.assertion_failures != 0) $fatal(1, "model assertions failed");
        $finish;
    endtask

    // cold start from enable; returns the time of the enable
    task automatic cold_start(input int ratio, output real enabled);
        real held_since;
        write_register(2'd1, 8'h00);
        write_register(2'd0, {3'b000, 4'(ratio), 1'b1});
        enabled    = write_time;
        held_since = -1.0;
        while ($realtime - enabled < LIMIT_NS) begin
            @(posedge reference);
            if (cal_fail === 1'b1) break;
            if (lock === 1'b1 && bw_wide === 1'b0) begin
                if (held_since < 0.0) held_since = $realtime;
                if ($realtime - held_since >= HOLD_NS) break;
            end else begin
                held_since = -1.0;
            end
        end
    endtask

    // ==========================================================================
    //  Cases
    // ==========================================================================

    string params_path;
    string case_name;
    string trace_path;
    string mode_name;
    int    ratio;
    int    seed;
    int    cycles;
    int    step_band;
    real   step_pct;
    real   step_vctrl;
    real   step_vc1;
    real   phase_ps;
    real   enabled;
    real   target;
    real   final_value;
    real   peak;
    real   stepped;

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
        if (!$value$plusargs("ndiv=%d", ratio)) ratio = 10;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (ratio < 8 || ratio > 12) $fatal(1, "+ndiv=%0d outside 8 to 12", ratio);
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_fd = $fopen(trace_path, "w");
            if (trace_fd == 0) $fatal(1, "cannot write %s", trace_path);
        end

        model.load_params(params_path);
        period_ns = 1e9 / model.f_ref;
        target    = ratio * model.f_ref;
        void'($urandom(seed));

        if (case_name == "cold") begin
            power_up(ratio);
            cold_start(ratio, enabled);
            $display("band = %0d", band);
            $display("cal_fail = %0d", cal_fail);
            $display("lock = %0d", lock);
            if (cal_fail !== 1'b0 || lock !== 1'b1) $fatal(1, "cold start did not lock");
            final_value = final_error("cold");
            $display("final_error_ps = %0.3f", final_value * 1e12);
            $display("cold_lock_us = %0.4f", (settle_time(final_value) * 1e9 - enabled) * 1e-3);
        end else if (case_name == "relock") begin
            if (!$value$plusargs("step_pct=%f", step_pct)) step_pct = 1.0;
            power_up(ratio);
            cold_start(ratio, enabled);
            if (cal_fail !== 1'b0 || lock !== 1'b1) $fatal(1, "no lock before the step");
            @(negedge reference);
            period_ns = period_ns / (1.0 + step_pct / 100.0);
            @(posedge reference);
            stepped = $realtime;
            pair_times.delete();
            pair_errors.delete();
            #(10000.0);
            @(posedge reference);
            $display("band = %0d", band);
            $display("lock = %0d", lock);
            final_value = final_error("relock");
            peak = 0.0;
            foreach (pair_errors[i])
                if ($abs(pair_errors[i] - final_value) > peak) peak = $abs(pair_errors[i] - final_value);
            $display("relock_peak_ps = %0.1f", peak * 1e12);
            $display("final_error_ps = %0.3f", final_value * 1e12);
            $display("relock_us = %0.4f", (settle_time(final_value) * 1e9 - stepped) * 1e-3);
        end else if (case_name == "step") begin
            if (!$value$plusargs("band=%d", step_band)) step_band = search_band(target);
            if (!$value$plusargs("mode=%s", mode_name)) mode_name = "narrow";
            if (!$value$plusargs("vctrl=%f", step_vctrl)) step_vctrl = lock_point(step_band, target);
            if (!$value$plusargs("vc1=%f", step_vc1)) step_vc1 = step_vctrl;
            if (!$value$plusargs("phase_ps=%f", phase_ps)) phase_ps = 100.0;
            if (!$value$plusargs("cycles=%d", cycles)) cycles = 300;
            if (step_band < 0 || step_band > 3) $fatal(1, "+band=%0d outside 0 to 3", step_band);
            if (mode_name != "narrow" && mode_name != "wide") $fatal(1, "+mode=%s is not narrow or wide", mode_name);
            if (cycles < 2 * FINAL_PAIRS) $fatal(1, "+cycles=%0d below %0d", cycles, 2 * FINAL_PAIRS);

            tracing = 1'b0;
            power_up(ratio);
            write_register(2'd1, {3'b000, mode_name == "wide", 1'b1, 2'(step_band), 1'b1});
            write_register(2'd0, {3'b000, 4'(ratio), 1'b1});
            @(posedge pump_en);
            model.set_state(step_vctrl, step_vc1, (last_rise + rise_period + phase_ps * 1e-3) * 1e-9);
            pair_times.delete();
            pair_errors.delete();
            tracing = 1'b1;
            repeat (cycles) @(posedge reference);
            #(period_ns / 2.0);

            final_value = final_error("step");
            peak = 0.0;
            foreach (pair_errors[i])
                if ($abs(pair_errors[i] - final_value) > peak) peak = $abs(pair_errors[i] - final_value);
            $display("band = %0d", band);
            $display("step_vctrl_v = %0.6f", step_vctrl);
            $display("step_vc1_v = %0.6f", step_vc1);
            $display("step_start_ps = %0.3f", pair_errors[0] * 1e12);
            $display("step_peak_ps = %0.3f", peak * 1e12);
            $display("step_final_ps = %0.3f", final_value * 1e12);
            $display("step_settle_us = %0.4f", (settle_time(final_value) - pair_times[0]) * 1e6);
        end else begin
            $fatal(1, "unknown +case=%s (cold, relock or step)", case_name);
        end
        finish_run();
    end

endmodule
