// ==============================================================================
//  spora_logic_tb.sv         controller closed around the loop model
// ==============================================================================

`timescale 1ns / 1fs

module spora_logic_tb;

    localparam real LOCK_WINDOW    = 20e-12;
    localparam real COUNT_GUARD    = 0.05;
    localparam real VCTRL_MARGIN   = 0.02;
    localparam real LOCK_HOLD_NS   = 2000.0;
    localparam real RELOCK_NS      = 3000.0;
    localparam int  FINAL_PAIRS    = 50;
    localparam int  CASE_CYCLES    = 10000;
    localparam int  RESTART_CYCLES = 200;
    localparam int  LOSS_CYCLES    = 16;
    localparam int  HOLD_CYCLES    = 1000;
    localparam int  WINDOW_LIMIT   = 1000;
    localparam real KICK_FC        = 20.0;
    localparam real LOSS_STEP_NS   = 2.0;
    localparam real FORCED_BELOW   = 0.03;
    localparam int  RAMP_CYCLES    = 50;
    localparam int  RAMP_LIMIT     = 5000;

    localparam logic [2:0] OFF    = 3'd0;
    localparam logic [2:0] BIAS   = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] TRACK  = 3'd4;
    localparam logic [2:0] FAIL   = 3'd5;

    // ==========================================================================
    //  Controller and model
    // ==========================================================================

    logic       reference = 1'b0;
    logic       rst_n     = 1'b1;
    logic       reg_write = 1'b0;
    logic [1:0] reg_addr  = 2'd0;
    logic [7:0] reg_wdata = 8'h00;
    logic [7:0] reg_rdata;
    logic       fb;
    logic       model_quiet;
    logic       model_wide;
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

    // The lock-counter case drives the PWD results itself.
    bit   override   = 1'b0;
    logic quiet_set  = 1'b0;
    logic wide_set   = 1'b0;

    assign quiet      = override ? quiet_set : model_quiet;
    assign wide_pulse = override ? wide_set  : model_wide;

    spora_ctrl ctrl (
        .clk (reference),
        .*
    );

    spora_pll_model model (
        .quiet      (model_quiet),
        .wide_pulse (model_wide),
        .*
    );

    // ==========================================================================
    //  Reference
    // ==========================================================================

    real period_ns = 20.0;
    real last_rise = 0.0;
    real rise_period;

    // A new period_ns takes effect at the next rising edge.
    initial begin
        #7.0;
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
    //  Check counts and unknown outputs
    // ==========================================================================

    int    failures        = 0;
    int    unknown_outputs = 0;
    int    case_failures   = 0;
    bit    reset_seen      = 1'b0;
    string case_name       = "start";

    task automatic check(input string name, input bit condition);
        if (!condition) begin
            failures++;
            case_failures++;
            if (case_failures <= 10)
                $display("FAIL  %s: %s at %0.3f us (state %0d, band %0d, lock %b, wide %b, cal_fail %b)",
                         case_name, name, $realtime * 1e-3, ctrl.state, band, lock, bw_wide, cal_fail);
        end
    endtask

    // Icarus 13 gives $isunknown of a concatenation as 1, so XOR-reduce it.
    always @(pd, pump_en, bw_wide, preset, level, band, div_code, cp_scale, lock, cal_fail, reg_rdata, reference) begin
        if (reset_seen && (^{pd, pump_en, bw_wide, preset, level, band, div_code, cp_scale, lock, cal_fail,
                             reg_rdata}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10) $display("FAIL  %s: unknown output at %0.3f us", case_name, $realtime * 1e-3);
        end
    end

    // Every case must end within CASE_CYCLES reference cycles.
    int case_cycles = 0;

    always @(posedge reference) begin
        case_cycles++;
        if (case_cycles > CASE_CYCLES)
            $fatal(1, "logic bench: case %s ran past %0d reference cycles", case_name, CASE_CYCLES);
    end

    // ==========================================================================
    //  Scoreboard
    // ==========================================================================

    // Rules that every case must keep, checked at every falling edge against
    // the controller's state before the edge: lock after exactly 32 quiet
    // cycles and only while tracking, loss after 4 wide pulses within 16
    // cycles, lol_sticky set by each loss and cleared by a status write, the
    // bandwidth mode from lock unless forced, the preset on while powered up
    // with the pumps off and only then, no pumps after cal_fail, the count
    // window open only in the search, and outputs that change on the falling
    // edge only.
    int   quiet_run = 0;
    logic [15:0] wide_history = '0;
    bit   force_wide_mode = 1'b0;
    bit   bw_forced       = 1'b0;
    int   mode_changes    = 0;
    int   lock_losses     = 0;
    int   restarts        = 0;
    bit   search_seen     = 1'b0;
    real  last_fall       = -1.0;

    always @(negedge reference) begin
        logic       was_locked;
        logic       was_tracking;
        logic       sampled_quiet;
        logic       sampled_wide;
        logic       wrote_control;
        logic       wrote_status;
        logic       was_wide;
        logic       was_sticky;
        logic       lost;
        logic [2:0] was_state;
        logic [15:0] window;
        int         wide_count;

        last_fall     = $realtime;
        was_locked    = lock;
        was_tracking  = pump_en;
        was_wide      = bw_wide;
        was_sticky    = ctrl.lol_sticky;
        was_state     = ctrl.state;
        sampled_quiet = quiet;
        sampled_wide  = wide_pulse;
        wrote_control = reg_write && reg_addr == 2'd0;
        wrote_status  = reg_write && reg_addr == 2'd2;
        #1;

        if (reset_seen && rst_n && ctrl.reset_n) begin
            if (was_tracking && !was_locked && !wrote_control) quiet_run = sampled_quiet ? quiet_run + 1 : 0;
            else                                               quiet_run = 0;

            if (lock && !was_locked)
                check($sformatf("lock set after %0d quiet cycles", quiet_run), quiet_run == 32 && was_tracking);
            if (!was_locked && was_tracking && !wrote_control && quiet_run == 32)
                check("lock set at the 32nd quiet cycle", lock === 1'b1);
            if (lock) quiet_run = 0;

            window     = {wide_history[14:0], sampled_wide};
            wide_count = $countones(window);
            if (was_locked && was_tracking && !wrote_control) begin
                if (wide_count >= 4) check("lock cleared by 4 wide pulses in 16 cycles", lock === 1'b0);
                else                 check("lock held", lock === 1'b1);
            end
            wide_history = (was_locked && wide_count < 4) ? window : '0;
            if (was_locked && !lock) lock_losses++;
            if (lock) check("lock only while tracking", pump_en === 1'b1);

            lost = was_locked && was_tracking && !wrote_control && wide_count >= 4;
            check("lol_sticky set by a loss and cleared by a status write",
                  ctrl.lol_sticky === (lost ? 1'b1 : wrote_status ? 1'b0 : was_sticky));

            if (ctrl.window_en === 1'b1) check("count window open outside the search", ctrl.state == SEARCH);
            if (ctrl.state == SEARCH) search_seen = 1'b1;
            if (ctrl.state == BIAS && was_state != BIAS) restarts++;

            if (!bw_forced) check("bandwidth mode follows lock", bw_wide === !lock);
            else            check("forced bandwidth mode", bw_wide === force_wide_mode);
            if (bw_wide !== was_wide) mode_changes++;
            check("preset while powered up with the pumps off", preset === (!pump_en && !pd));
            if (cal_fail) check("pumps off after cal_fail", pump_en === 1'b0);
        end
    end

    always @(pd, pump_en, bw_wide, preset, level, band, div_code, cp_scale, lock, cal_fail)
        if (reset_seen && rst_n && ctrl.reset_n && $realtime != last_fall)
            check("output changed off the falling edge", 1'b0);

    always @(model.assertion_failures)
        if (model.assertion_failures != 0) check("model assertion", 1'b0);

    // A pump that starts inside a PFD pulse delivers only the pulse's tail.
    always @(model.pump_on)
        if (model.pump_on && (model.up || model.dn)) check("pumps started inside a PFD pulse", 1'b0);

    // ==========================================================================
    //  Record of PFD pairs
    // ==========================================================================

    real pair_times [$];
    real pair_errors [$];

    always @(model.pair_done) begin
        pair_times.push_back(model.pair_time);
        pair_errors.push_back(model.pair_error);
    end

    function automatic real mean_error(input int pairs);
        real mean;
        mean = 0.0;
        for (int i = pair_errors.size() - pairs; i < pair_errors.size(); i++) mean += pair_errors[i] / pairs;
        return mean;
    endfunction

    // time of the first pair after which every error stays within the lock window
    function automatic real settle_time(input real final_value);
        int last_outside;
        last_outside = -1;
        for (int i = 0; i < pair_errors.size(); i++)
            if ($abs(pair_errors[i] - final_value) > LOCK_WINDOW) last_outside = i;
        return last_outside + 1 < pair_errors.size() ? pair_times[last_outside + 1] * 1e9 : $realtime;
    endfunction

    // ==========================================================================
    //  Parameters
    // ==========================================================================

    real nominal_c0 [0:3];
    real nominal_c1 [0:3];
    real nominal_c2 [0:3];
    real nominal_offset;
    real nominal_kick;

    task automatic save_params();
        for (int k = 0; k < 4; k++) begin
            nominal_c0[k] = model.band_c0[k];
            nominal_c1[k] = model.band_c1[k];
            nominal_c2[k] = model.band_c2[k];
        end
        nominal_offset = model.t_offset;
        nominal_kick   = model.kick_fc;
    endtask

    // every band curve scaled by the same factor
    task automatic set_bands(input real factor);
        for (int k = 0; k < 4; k++) begin
            model.band_c0[k] = factor * nominal_c0[k];
            model.band_c1[k] = factor * nominal_c1[k];
            model.band_c2[k] = factor * nominal_c2[k];
        end
        model.t_offset = nominal_offset;
        model.kick_fc  = nominal_kick;
    endtask

    // Band k and every band below it scaled so that band k's window top lies
    // at top_hz. Scaling keeps the fitted curves positive and in order where
    // a shift would not.
    task automatic set_band_top(input int k, input real top_hz);
        real factor;
        factor = top_hz / model.band_freq(k, model.v_top);
        for (int j = 0; j <= k; j++) begin
            model.band_c0[j] = factor * model.band_c0[j];
            model.band_c1[j] = factor * model.band_c1[j];
            model.band_c2[j] = factor * model.band_c2[j];
        end
    endtask

    // ==========================================================================
    //  Band search rule
    // ==========================================================================

    // A count over 32 cycles reads the floor or the ceiling of 32 f / target.
    // The preset approaches each level from the middle of the window, so a
    // count can read a little lower at the top and a little higher at the
    // bottom than the level itself gives.
    function automatic real top_count(input int k, input real target);
        return 32.0 * model.band_freq(k, model.v_top) / target;
    endfunction

    function automatic bit may_reach(input int k, input real target);
        return top_count(k, target) > 33.0;
    endfunction

    function automatic bit may_miss(input int k, input real target);
        return top_count(k, target) < 34.0 + COUNT_GUARD;
    endfunction

    function automatic real bottom_count(input real target);
        return 32.0 * model.band_freq(0, model.v_bottom) / target;
    endfunction

    // outcomes that the successive approximation can give: band k, or 4 for cal_fail
    function automatic bit outcome_allowed(input int outcome, input real target);
        bit zero_path;
        bit three_path;
        zero_path  = may_reach(1, target) && may_reach(0, target);
        three_path = may_miss(1, target) && may_miss(2, target);
        case (outcome)
            0:       return zero_path && bottom_count(target) < 33.0;
            1:       return may_reach(1, target) && may_miss(0, target);
            2:       return may_miss(1, target) && may_reach(2, target);
            3:       return three_path && may_reach(3, target);
            default: return (three_path && may_miss(3, target)) ||
                            (zero_path && bottom_count(target) > 32.0 - COUNT_GUARD);
        endcase
    endfunction

    // lowest band that reaches at every start phase, or 4 for none
    function automatic int sure_band(input real target);
        for (int k = 0; k < 4; k++)
            if (!may_miss(k, target)) return k;
        return 4;
    endfunction

    // vctrl at which band k gives the target, or -1 outside the supply
    function automatic real lock_point(input int k, input real target);
        real low;
        real high;
        if (model.band_freq(k, 0.0) > target || model.band_freq(k, model.vdd) < target) return -1.0;
        low  = 0.0;
        high = model.vdd;
        repeat (60) begin
            if (model.band_freq(k, (low + high) / 2.0) < target) low  = (low + high) / 2.0;
            else                                                 high = (low + high) / 2.0;
        end
        return (low + high) / 2.0;
    endfunction

    // ==========================================================================
    //  Helpers
    // ==========================================================================

    // The register port is sampled on the falling edge.
    task automatic write_register(input logic [1:0] address, input logic [7:0] data);
        @(posedge reference);
        #2;
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge reference);
        #2;
        reg_write = 1'b0;
        if (address == 2'd1) begin
            bw_forced       = data[3];
            force_wide_mode = data[4];
        end
    endtask

    task automatic check_register(input string name, input logic [1:0] address, input logic [7:0] expected);
        reg_addr = address;
        #0.1;
        check($sformatf("%s (read %h, expected %h)", name, reg_rdata, expected), reg_rdata === expected);
    endtask

    // Each case starts from a reset of the controller and a model at power-up,
    // with the ring and the reference at random phases.
    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
        case_cycles   = 0;
        override      = 1'b0;
        period_ns     = 1e9 / model.f_ref;
        model.check_params();
        @(posedge reference);
        #3;
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        check("reset: pumps and preset off, powered down", pump_en === 1'b0 && preset === 1'b0 && pd === 1'b1);
        check("reset: no lock, no cal_fail, wide", lock === 1'b0 && cal_fail === 1'b0 && bw_wide === 1'b1);
        bw_forced = 1'b0;
        #($urandom % 20000 / 1000.0);
        model.restart(8.0 * ($urandom % 100000) / 1.0e5);
        repeat (3) @(posedge reference);
        #($urandom % 20000 / 1000.0);
        rst_n = 1'b1;
        repeat (3) @(posedge reference);
        pair_times.delete();
        pair_errors.delete();
        mode_changes = 0;
        lock_losses  = 0;
        restarts     = 0;
        search_seen  = 1'b0;
    endtask

    // The band of the count rule at N = 10 forced. Before the edge that
    // enables the pumps, the ring is set so that fb rises lag_ns after the
    // reference, which gives an UP pulse across that edge when lag_ns
    // exceeds half a period.
    task automatic enable_against_pulse(input real lag_ns);
        real next_rise;
        real pulse_end;
        real held;
        write_register(2'd1, {5'b00000, 2'(sure_band(10.0e9 / period_ns)), 1'b1});
        enable(10);
        do begin
            @(negedge reference);
            #1;
        end while (!(ctrl.state == 3'd3 && ctrl.timer == '0));
        next_rise = last_rise + period_ns;
        model.set_state(model.v_middle, model.v_middle, (next_rise + lag_ns) * 1e-9);
        @(negedge reference);
        #1;
        check("pumps enabled at this edge", pump_en === 1'b1);
        if (lag_ns > period_ns / 2.0) begin
            check("UP pulse running at the enable", model.up === 1'b1);
            check("pumps held off until the pulse ends", model.pump_on === 1'b0);
            pulse_end = next_rise + lag_ns + model.t_reset * 1e9;
            #(pulse_end - $realtime + 0.01);
            check("pumps on after the pulse", model.pump_on === 1'b1);
        end else begin
            check("pumps on at the enable", model.pump_on === 1'b1);
        end
        await_lock(15000.0, held);
        check("lock and narrow mode held", held >= 0.0);
    endtask

    task automatic end_case();
        if (case_failures == 0) $display("case %s: passed", case_name);
        else                    $display("case %s: failed, %0d checks", case_name, case_failures);
    endtask

    task automatic enable(input int ratio);
        write_register(2'd0, {3'b000, 4'(ratio), 1'b1});
    endtask

    // Waits until lock and narrow mode have held for LOCK_HOLD_NS, or the
    // limit has passed; returns the time at which the hold began.
    task automatic await_lock(input real limit_ns, output real held_since);
        real start;
        start      = $realtime;
        held_since = -1.0;
        while ($realtime - start < limit_ns) begin
            @(posedge reference);
            if (lock === 1'b1 && bw_wide === 1'b0 && pump_en === 1'b1) begin
                if (held_since < 0.0) held_since = $realtime;
                if ($realtime - held_since >= LOCK_HOLD_NS) return;
            end else begin
                held_since = -1.0;
            end
            if (cal_fail === 1'b1) break;
        end
        held_since = -1.0;
    endtask

    // search outcome against the rule, then lock in the chosen band
    task automatic expect_search(input int ratio, input real limit_ns);
        real target;
        real held_since;
        real vctrl_lock;
        int  outcome;
        target = ratio * 1e9 / period_ns;
        await_lock(limit_ns, held_since);
        outcome = cal_fail === 1'b1 ? 4 : int'(band);
        if (outcome == 4) $display("      %s: cal_fail", case_name);
        else              $display("      %s: band %0d, locked %0d", case_name, outcome, held_since >= 0.0);
        check($sformatf("outcome %0d allowed by the count rule", outcome), outcome_allowed(outcome, target));
        if (outcome == 4) begin
            check("pumps stay off after cal_fail", pump_en === 1'b0 && preset === 1'b1);
            return;
        end
        check("div_code from N", div_code === 3'(ratio - 8));
        vctrl_lock = lock_point(outcome, target);
        if (vctrl_lock > model.v_bottom + VCTRL_MARGIN && vctrl_lock < model.v_top - VCTRL_MARGIN) begin
            check("lock and narrow mode held", held_since >= 0.0);
            check($sformatf("settled error %0.1f ps", mean_error(FINAL_PAIRS) * 1e12),
                  $abs(mean_error(FINAL_PAIRS) - model.t_offset) < LOCK_WINDOW);
        end
    endtask

    // reference step in lock; the loop must settle within RELOCK_NS in the same band
    task automatic reference_step(input real percent, output real relock_ns);
        real  stepped;
        logic [1:0] band_before;
        int   leaves;
        band_before = band;
        @(negedge reference);
        period_ns = period_ns / (1.0 + percent / 100.0);
        @(posedge reference);
        stepped = $realtime;
        pair_times.delete();
        pair_errors.delete();
        leaves = 0;
        while ($realtime - stepped < 8000.0) begin
            @(posedge reference);
            if (pump_en !== 1'b1) leaves++;
        end
        relock_ns = settle_time(mean_error(FINAL_PAIRS)) - stepped;
        check("no restart after a 1 % step", leaves == 0 && band === band_before);
        check("locked after the step", lock === 1'b1 && bw_wide === 1'b0);
        check($sformatf("relock in %0.2f us", relock_ns * 1e-3), relock_ns <= RELOCK_NS);
    endtask

    // The reference edges after the step come step_ns later, so a positive
    // step leaves fb early.
    task automatic phase_step(input real step_ns);
        @(negedge reference);
        period_ns = period_ns + step_ns;
        @(posedge reference);
        #1;
        period_ns = period_ns - step_ns;
    endtask

    // falling edges until lock changes to wanted, at most limit
    task automatic count_to_lock(input logic wanted, input int limit, output int cycles);
        cycles = 0;
        while (lock !== wanted && cycles < limit) begin
            @(negedge reference);
            #1;
            cycles++;
        end
    endtask

    // falling edges until count window number which of this search has
    // opened, then offset more
    task automatic await_window(input int which, input int offset);
        int   opened;
        int   cycles;
        logic was_open;
        opened = 0;
        cycles = 0;
        was_open = ctrl.window_en;
        while (opened < which && cycles < WINDOW_LIMIT) begin
            @(negedge reference);
            #1;
            cycles++;
            if (ctrl.window_en === 1'b1 && was_open !== 1'b1) opened++;
            was_open = ctrl.window_en;
        end
        check($sformatf("count window %0d opened", which), opened == which);
        repeat (offset) @(negedge reference);
    endtask

    // Lock in narrow mode, then a phase step that must clear lock within
    // LOSS_CYCLES; returns the cycles from the loss to the next lock.
    task automatic lose_lock(input real step_ns, output int relock_cycles);
        int cycles;
        check("locked before the phase step", lock === 1'b1 && bw_wide === 1'b0);
        phase_step(step_ns);
        count_to_lock(1'b0, LOSS_CYCLES, cycles);
        check($sformatf("lock lost %0d cycles after a %0.1f ns phase step", cycles, step_ns), lock === 1'b0);
        count_to_lock(1'b1, RESTART_CYCLES + 100, relock_cycles);
    endtask

    // largest error of the recorded pairs, either sign
    function automatic real peak_error();
        real peak;
        peak = 0.0;
        foreach (pair_errors[i])
            if ($abs(pair_errors[i]) > peak) peak = $abs(pair_errors[i]);
        return peak;
    endfunction

    // Cold start to the first switch to narrow mode, then HOLD_CYCLES in
    // which wide must not rise again.
    task automatic first_lock(input int ratio, input real kick_fc);
        int cycles;
        int rises;
        int drops;
        int pulses;
        model.kick_fc = kick_fc;
        enable(ratio);
        cycles = 0;
        while (!(bw_wide === 1'b0 && lock === 1'b1) && cal_fail !== 1'b1 && cycles < 1000) begin
            @(negedge reference);
            #1;
            cycles++;
        end
        check("narrow mode reached", bw_wide === 1'b0 && lock === 1'b1);
        pair_times.delete();
        pair_errors.delete();
        rises  = 0;
        drops  = 0;
        pulses = 0;
        for (int i = 0; i < HOLD_CYCLES; i++) begin
            @(negedge reference);
            if (wide_pulse === 1'b1) pulses++;
            #1;
            if (bw_wide !== 1'b0) rises++;
            if (lock !== 1'b1 || pump_en !== 1'b1 || ctrl.state != TRACK) drops++;
        end
        $display("      %s: band %0d, first lock after %0d cycles, peak error %0.1f ps, %0d wide pulses (%0.1f ps)",
                 case_name, band, cycles, peak_error() * 1e12, pulses, (model.t_wide - model.t_reset) * 1e12);
        check($sformatf("wide in %0d of %0d cycles after the first lock", rises, HOLD_CYCLES), rises == 0);
        check($sformatf("lock or tracking lost in %0d of %0d cycles", drops, HOLD_CYCLES), drops == 0);
    endtask

    // A loss that lasts under 200 cycles must leave the sequence alone.
    task automatic short_loss(input real step_ns, input real kick_fc);
        logic [1:0] band_before;
        int         relock_cycles;
        int         drops;
        model.kick_fc = kick_fc;
        enable(10);
        expect_search(10, 15000.0);
        band_before = band;
        restarts    = 0;
        lose_lock(step_ns, relock_cycles);
        $display("      %s: relock %0d cycles after the loss", case_name, relock_cycles);
        check($sformatf("relock %0d cycles after the loss, under %0d", relock_cycles, RESTART_CYCLES),
              lock === 1'b1 && relock_cycles < RESTART_CYCLES);
        check("no restart, same band", restarts == 0 && band === band_before && ctrl.state == TRACK);
        check_register("lol_sticky after the loss", 2'd2, {TRACK, band_before, 1'b1, 1'b0, 1'b1});
        drops = 0;
        mode_changes = 0;
        repeat (HOLD_CYCLES) begin
            @(negedge reference);
            #1;
            if (lock !== 1'b1 || pump_en !== 1'b1 || bw_wide !== 1'b0) drops++;
        end
        check($sformatf("lock, pumps or narrow mode lost in %0d of %0d cycles after the relock", drops, HOLD_CYCLES),
              drops == 0 && restarts == 0);
    endtask

    // A register write at a random cycle of count window 1 or 2.
    task automatic write_in_window(input logic [1:0] address, input logic [7:0] data);
        await_window(1 + $urandom % 2, $urandom % 28);
        write_register(address, data);
    endtask

    // checks after a write that stops or restarts the sequence
    task automatic check_stopped(input string name, input logic [2:0] wanted);
        check({name, ": state"}, ctrl.state == wanted);
        check({name, ": count window closed"}, ctrl.window_en === 1'b0);
        check({name, ": pumps off, no lock, no cal_fail"},
              pump_en === 1'b0 && lock === 1'b0 && cal_fail === 1'b0 && bw_wide === 1'b1);
        check({name, ": power-down and preset"}, pd === (wanted == OFF) && preset === (wanted != OFF));
    endtask

    // ==========================================================================
    //  Cases
    // ==========================================================================

    string params_path;
    int    ratios [0:2] = '{8, 10, 12};
    real   factors [0:1] = '{0.85, 1.15};
    real   margins [0:2] = '{0.5, 1.5, 3.0};
    real   kicks [0:2];
    string kick_names [0:2] = '{"file", "plus_20", "minus_20"};
    string signs [0:1] = '{"plus", "minus"};
    real   held_since;
    real   relock_ns;
    real   target;
    real   factor;
    real   charge_before;
    real   vctrl_before;
    real   kick;
    int    chosen;
    int    cycles;
    int    steps;
    int    loss_cycles;
    int    seed;

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("seed=%d", seed)) seed = 7;
        void'($urandom(seed));
        model.load_params(params_path);
        save_params();
        kicks = '{nominal_kick, KICK_FC, -KICK_FC};
        $display("params %s, kick %0.1f fC", params_path, nominal_kick);

        // ======================================================================
        //  Band search
        // ======================================================================

        // band curves 15 % slow and fast
        foreach (factors[f]) begin
            foreach (ratios[r]) begin
                set_bands(factors[f]);
                begin_case($sformatf("bands_%0d_percent_n%0d", $rtoi(factors[f] * 100.0 + 0.5), ratios[r]));
                enable(ratios[r]);
                expect_search(ratios[r], 15000.0);
                end_case();
            end
        end

        // calibration that cannot succeed, from the top and from the bottom
        set_bands(0.6);
        begin_case("cal_fail_slow_n12");
        enable(12);
        expect_search(12, 8000.0);
        check("cal_fail set", cal_fail === 1'b1);
        repeat (100) @(posedge reference);
        check("cal_fail holds with the pumps off", cal_fail === 1'b1 && pump_en === 1'b0 && preset === 1'b1);
        check_register("status reads the failed state", 2'd2, {FAIL, band, 1'b0, 1'b1, 1'b0});
        end_case();

        // a write after cal_fail starts again
        set_bands(1.25);
        begin_case("cal_fail_fast_n8");
        enable(8);
        expect_search(8, 8000.0);
        check("cal_fail set", cal_fail === 1'b1);
        enable(8);
        check("cal_fail cleared by a write", cal_fail === 1'b0 && ctrl.state == BIAS);
        expect_search(8, 8000.0);
        check("cal_fail set again", cal_fail === 1'b1);
        end_case();

        // The band that the rule picks at N = 10 made marginal, random start
        // phases; the search must pass over it and the loop must follow a 1 %
        // step.
        foreach (margins[m]) begin
            for (int trial = 0; trial < 3; trial++) begin
                set_bands(1.0);
                chosen = sure_band(500e6);
                check("a band above the marginal one", chosen < 3);
                set_band_top(chosen, 500e6 * (1.0 + margins[m] / 100.0));
                begin_case($sformatf("margin_%0.1f_percent_seed%0d", margins[m], trial));
                enable(10);
                expect_search(10, 15000.0);
                check("band with at least 3 % margin", model.band_freq(band, model.v_top) >= 1.03 * 500e6);
                reference_step(1.0, relock_ns);
                $display("      %s: relock %0.2f us", case_name, relock_ns * 1e-3);
                end_case();
            end
        end

        // ratio changes restart from the search
        for (int change = 0; change < 2; change++) begin
            set_bands(1.0);
            begin_case(change == 0 ? "ratio_8_to_12" : "ratio_12_to_8");
            enable(change == 0 ? 8 : 12);
            expect_search(change == 0 ? 8 : 12, 15000.0);
            enable(change == 0 ? 12 : 8);
            check("restart on a write of N", ctrl.state == BIAS && pump_en === 1'b0 && lock === 1'b0);
            pair_times.delete();
            pair_errors.delete();
            expect_search(change == 0 ? 12 : 8, 15000.0);
            check("cp_scale from N", cp_scale === (change == 0 ? 2'd3 : 2'd0));
            end_case();
        end

        // ratios outside 8 to 12: below 8 the divider stays at 8, and 15 asks
        // 750 MHz, which the search must refuse unless band 3 reaches it
        set_bands(1.0);
        begin_case("ratio_3_runs_at_8");
        enable(3);
        expect_search(8, 15000.0);
        check("cp_scale of N = 8", cp_scale === 2'd0);
        end_case();

        set_bands(1.0);
        begin_case("ratio_15");
        enable(15);
        expect_search(15, 15000.0);
        if (!may_reach(3, 750e6)) check("cal_fail set", cal_fail === 1'b1 && pump_en === 1'b0);
        end_case();

        // ======================================================================
        //  Register writes during the search
        // ======================================================================

        // A write of the control register restarts the sequence and closes
        // the count window at once.
        set_bands(1.0);
        begin_case("search_write_same_n");
        enable(10);
        write_in_window(2'd0, {3'b000, 4'd10, 1'b1});
        check_stopped("write of N = 10 in a count window", BIAS);
        search_seen = 1'b0;
        expect_search(10, 15000.0);
        check("search run again", search_seen);
        end_case();

        set_bands(1.0);
        begin_case("search_write_new_n");
        enable(8);
        write_in_window(2'd0, {3'b000, 4'd12, 1'b1});
        check_stopped("write of N = 12 in a count window", BIAS);
        search_seen = 1'b0;
        expect_search(12, 15000.0);
        check("search run again", search_seen);
        end_case();

        set_bands(1.0);
        begin_case("search_disable");
        enable(10);
        write_in_window(2'd0, {3'b000, 4'd10, 1'b0});
        check_stopped("enable cleared in a count window", OFF);
        repeat (RESTART_CYCLES) @(negedge reference);
        #1;
        check("still off", ctrl.state == OFF && pd === 1'b1 && ctrl.window_en === 1'b0);
        search_seen = 1'b0;
        enable(10);
        expect_search(10, 15000.0);
        check("search run again", search_seen);
        end_case();

        // a status write leaves the search running
        set_bands(1.0);
        begin_case("search_write_status");
        enable(10);
        write_in_window(2'd2, 8'hff);
        check("still searching, window open", ctrl.state == SEARCH && ctrl.window_en === 1'b1);
        expect_search(10, 15000.0);
        check("no restart", restarts == 1);
        end_case();

        // Band forced early in the search. The bands are scaled so that the
        // forced band holds 500 MHz FORCED_BELOW under the window top, where
        // it counts under 34 and the search alone would pass over it.
        set_bands(1.0);
        chosen = sure_band(500e6);
        factor = 500e6 / model.band_freq(chosen, model.v_top - FORCED_BELOW);
        set_bands(factor);
        begin_case("search_force_band");
        check("forced band counts under 34", top_count(chosen, 500e6) < 34.0);
        enable(10);
        while (ctrl.state != SEARCH && case_cycles < WINDOW_LIMIT) @(negedge reference);
        repeat ($urandom % 8) @(negedge reference);
        write_register(2'd1, {5'b00000, 2'(chosen), 1'b1});
        await_lock(15000.0, held_since);
        check($sformatf("forced band %0d used", chosen), band === 2'(chosen));
        check("no cal_fail", cal_fail === 1'b0);
        check("lock and narrow mode held", held_since >= 0.0);
        end_case();

        // ======================================================================
        //  Lock, loss of lock and mode switch
        // ======================================================================

        // No mode change after the first lock, with the file's own kick and
        // with the row's limit in both signs
        foreach (kicks[k]) begin
            foreach (ratios[r]) begin
                set_bands(1.0);
                begin_case($sformatf("first_lock_kick_%s_n%0d", kick_names[k], ratios[r]));
                first_lock(ratios[r], kicks[k]);
                end_case();
            end
        end

        // static offset of 50 ps held in narrow mode for 10 us, kicked both ways
        for (int sign = 0; sign < 2; sign++) begin
            for (int direction = 0; direction < 2; direction++) begin
                set_bands(1.0);
                model.t_offset = sign == 0 ? 50e-12 : -50e-12;
                model.kick_fc  = direction == 0 ? KICK_FC : -KICK_FC;
                begin_case($sformatf("offset_%s_50_ps_kick_%s_20", signs[sign], signs[direction]));
                enable(10);
                expect_search(10, 15000.0);
                mode_changes = 0;
                lock_losses  = 0;
                #(10000.0);
                check($sformatf("%0d mode changes in 10 us", mode_changes), mode_changes == 0);
                check("lock held for 10 us", lock_losses == 0 && lock === 1'b1 && bw_wide === 1'b0);
                check($sformatf("offset %0.1f ps", mean_error(FINAL_PAIRS) * 1e12),
                      $abs(mean_error(FINAL_PAIRS) - model.t_offset) < 2e-12);
                end_case();
            end
        end

        // a loss of lock that ends within 200 cycles, each sign
        set_bands(1.0);
        begin_case("short_loss_late_reference");
        short_loss(LOSS_STEP_NS, KICK_FC);
        end_case();

        set_bands(1.0);
        begin_case("short_loss_early_reference");
        short_loss(-LOSS_STEP_NS, -KICK_FC);
        end_case();

        // lol_sticky cleared in lock and set again only by the next loss
        set_bands(1.0);
        model.kick_fc = -KICK_FC;
        begin_case("lol_sticky_clear");
        enable(10);
        expect_search(10, 15000.0);
        check_register("no lol_sticky after the first lock", 2'd2, {TRACK, band, 1'b0, 1'b0, 1'b1});
        lose_lock(LOSS_STEP_NS, cycles);
        check("relocked", lock === 1'b1 && cycles < RESTART_CYCLES);
        check_register("lol_sticky after the loss", 2'd2, {TRACK, band, 1'b1, 1'b0, 1'b1});
        write_register(2'd2, 8'h00);
        #1;
        check_register("lol_sticky cleared, lock kept", 2'd2, {TRACK, band, 1'b0, 1'b0, 1'b1});
        lock_losses = 0;
        repeat (HOLD_CYCLES) @(negedge reference);
        #1;
        check_register("lol_sticky still clear after 1000 locked cycles", 2'd2, {TRACK, band, 1'b0, 1'b0, 1'b1});
        check("no loss while clear", lock_losses == 0);
        lose_lock(-LOSS_STEP_NS, cycles);
        check("relocked", lock === 1'b1 && cycles < RESTART_CYCLES);
        check_register("lol_sticky set by the second loss", 2'd2, {TRACK, band, 1'b1, 1'b0, 1'b1});
        write_register(2'd2, 8'hff);
        #1;
        check_register("lol_sticky cleared by a write of ones", 2'd2, {TRACK, band, 1'b0, 1'b0, 1'b1});
        end_case();

        // A loss that lasts 200 cycles restarts the sequence. The reference
        // rises in 1 % steps every RAMP_CYCLES while the loop holds lock, and
        // stays where it is once lock is lost, until the band runs out. A
        // single step that far would give pulses longer than a period before
        // the fourth wide pulse clears lock.
        set_bands(1.0);
        begin_case("reference_leaves_band");
        enable(10);
        expect_search(10, 15000.0);
        chosen = band;
        check("a band above the one in use", chosen < 3);
        cycles = 0;
        steps  = 0;
        while (pump_en === 1'b1 && cycles < RAMP_LIMIT) begin
            if (lock === 1'b1 && cycles % RAMP_CYCLES == 0) begin
                period_ns = period_ns / 1.01;
                steps++;
            end
            if (lock === 1'b1) loss_cycles = 0;
            else               loss_cycles++;
            @(negedge reference);
            #1;
            cycles++;
        end
        $display("      %s: restart at %0.1f MHz after %0d steps, %0d cycles after the loss",
                 case_name, 1e3 / period_ns, steps, loss_cycles);
        check_register("lol_sticky in the status", 2'd2, {BIAS, band, 1'b1, 1'b0, 1'b0});
        check($sformatf("restart %0d cycles after the loss", loss_cycles),
              pump_en === 1'b0 && loss_cycles == RESTART_CYCLES);
        pair_times.delete();
        pair_errors.delete();
        expect_search(10, 15000.0);
        check("a higher band after the ramp", cal_fail === 1'b1 || band > 2'(chosen));
        end_case();

        // enable dropped in lock, and during a loss of lock
        for (int during_loss = 0; during_loss < 2; during_loss++) begin
            set_bands(1.0);
            begin_case(during_loss == 0 ? "disable_in_lock" : "disable_after_loss");
            enable(10);
            expect_search(10, 15000.0);
            if (during_loss == 1) begin
                phase_step(LOSS_STEP_NS);
                count_to_lock(1'b0, LOSS_CYCLES, cycles);
                check("lock lost", lock === 1'b0);
            end
            write_register(2'd0, {3'b000, 4'd10, 1'b0});
            check_stopped("enable cleared", OFF);
            check("pumps off in the model", model.pump_on === 1'b0);
            check_register("status off", 2'd2, {OFF, band, 1'(during_loss), 1'b0, 1'b0});
            repeat (2 * RESTART_CYCLES) @(negedge reference);
            #1;
            check("still off, no lock", ctrl.state == OFF && lock === 1'b0 && pump_en === 1'b0);
            search_seen = 1'b0;
            restarts    = 0;
            enable(10);
            expect_search(10, 15000.0);
            check("search run again, one start", search_seen && restarts == 1);
            end_case();
        end

        // pump enable inside and outside a PFD pulse
        set_bands(1.0);
        begin_case("enable_in_pulse");
        enable_against_pulse(15.0);
        end_case();

        set_bands(1.0);
        begin_case("enable_while_idle");
        enable_against_pulse(2.0);
        end_case();

        // lock counter at exactly 32 cycles, with the PWD results driven here
        set_bands(1.0);
        begin_case("lock_counter_32");
        write_register(2'd1, {5'b00000, 2'(sure_band(500e6)), 1'b1});
        enable(10);
        while (pump_en !== 1'b1) @(posedge reference);
        override = 1'b1;
        for (int run = 30; run <= 32; run++) begin
            quiet_set = 1'b0;
            @(posedge reference);
            @(negedge reference);
            check("no lock before the run", lock === 1'b0);
            quiet_set = 1'b1;
            repeat (run - 1) @(negedge reference);
            #1;
            check($sformatf("no lock after %0d quiet cycles", run - 1), lock === 1'b0);
            @(negedge reference);
            #1;
            check($sformatf("lock after %0d quiet cycles", run), lock === (run >= 32));
            if (lock === 1'b1) begin
                quiet_set = 1'b0;
                wide_set  = 1'b1;
                repeat (3) @(negedge reference);
                #1;
                check("lock held after three wide pulses", lock === 1'b1 && bw_wide === 1'b0);
                @(negedge reference);
                #1;
                wide_set = 1'b0;
                check("lock cleared by the fourth wide pulse", lock === 1'b0);
            end
        end
        override = 1'b0;
        end_case();

        // ======================================================================
        //  Model kick and reset
        // ======================================================================

        // With the pumps and the preset off, only the kick moves the filter's
        // charge: exactly kick_fc at a fall of wide and nothing at a rise.
        set_bands(1.0);
        begin_case("kick_known_answer");
        foreach (kicks[k]) begin
            if (k == 0) continue;
            model.kick_fc = kicks[k];
            kick          = kicks[k] * 1e-15;
            write_register(2'd1, 8'h18);
            @(posedge reference);
            #0.1;
            charge_before = model.charge;
            vctrl_before  = model.vctrl_now();
            write_register(2'd1, 8'h08);
            repeat (50) @(negedge reference);
            @(posedge reference);
            #0.1;
            check($sformatf("charge moved %0.2f fC by a %0.1f fC kick", (model.charge - charge_before) * 1e15,
                            kicks[k]), $abs(model.charge - charge_before - kick) < 1e-3 * $abs(kick));
            check($sformatf("vctrl moved %0.3f mV", (model.vctrl_now() - vctrl_before) * 1e3),
                  $abs(model.vctrl_now() - vctrl_before - kick / (model.c1 + model.c2)) < 0.01 * $abs(kick) / model.c2);
            charge_before = model.charge;
            write_register(2'd1, 8'h18);
            repeat (5) @(posedge reference);
            #0.1;
            check("no kick at a rise of wide", model.charge == charge_before);
        end
        write_register(2'd1, 8'h00);
        end_case();

        // reset while locked leaves no unknown output
        set_bands(1.0);
        begin_case("reset_in_lock");
        enable(9);
        expect_search(9, 15000.0);
        write_register(2'd1, 8'h06);
        begin_case("reset_in_lock");
        check_register("control register after reset", 2'd0, 8'h00);
        check_register("force register after reset", 2'd1, 8'h00);
        end_case();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
