// ==============================================================================
//  spora_ctrl.sv             sequencer, band search, lock detect and registers
// ==============================================================================

`timescale 1ns / 1ps

module spora_ctrl #(
    parameter logic [7:0] RESET_CONTROL = 8'h00,
    parameter logic [7:0] RESET_FORCE   = 8'h00,
    parameter int         BIAS_CYCLES   = 50,
    parameter int         PRESET_CYCLES = 50
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       quiet,
    input  logic       wide_pulse,
    input  logic       reg_write,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       pd,
    output logic       pump_en,
    output logic       bw_wide,
    output logic       preset,
    output logic [1:0] level,
    output logic [1:0] band,
    output logic [2:0] div_code,
    output logic [1:0] cp_scale,
    output logic       lock,
    output logic       cal_fail
);

    // ==========================================================================
    //  Constants
    // ==========================================================================

    localparam int LOCK_CYCLES    = 32;
    localparam int LOSS_WINDOW    = 16;
    localparam int LOSS_PULSES    = 4;
    localparam int RESTART_CYCLES = 200;
    localparam int SETTLE_CYCLES  = 10;
    localparam int WINDOW_CYCLES  = 32;
    localparam int DRAIN_CYCLES   = 8;
    localparam int REACH_COUNT    = 34;
    localparam int FAST_COUNT     = 33;

    localparam int TIMER_MAX  = (BIAS_CYCLES > PRESET_CYCLES ? BIAS_CYCLES : PRESET_CYCLES) > 64 ?
                                (BIAS_CYCLES > PRESET_CYCLES ? BIAS_CYCLES : PRESET_CYCLES) : 64;
    localparam int TIMER_BITS = $clog2(TIMER_MAX + 1);
    localparam int QUIET_BITS = $clog2(LOCK_CYCLES);
    localparam int WIDE_BITS  = $clog2(LOSS_WINDOW + 1);
    localparam int LOST_BITS  = $clog2(RESTART_CYCLES + 1);

    if (BIAS_CYCLES < 1 || PRESET_CYCLES < 1) begin : bad_parameters
        $error("spora_ctrl: BIAS_CYCLES and PRESET_CYCLES must be at least 1");
    end

    localparam logic [1:0] LEVEL_BOTTOM = 2'b00;
    localparam logic [1:0] LEVEL_MIDDLE = 2'b01;
    localparam logic [1:0] LEVEL_TOP    = 2'b10;

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        BIAS   = 3'd1,
        SEARCH = 3'd2,
        PRESET = 3'd3,
        TRACK  = 3'd4,
        FAIL   = 3'd5
    } state_t;

    typedef enum logic [1:0] {
        SETTLING = 2'd0,
        COUNTING = 2'd1,
        DRAINING = 2'd2
    } phase_t;

    typedef enum logic [1:0] {
        FIRST   = 2'd0,
        SECOND  = 2'd1,
        CONFIRM = 2'd2
    } step_t;

    // Every clk flop runs on the falling edge of the reference, half a cycle
    // away from the PFD pulses, so that neither the pump current nor the
    // filter resistor changes while a pulse is delivering charge.

    // ==========================================================================
    //  Reset release
    // ==========================================================================

    // rst_n asserts at once and is released through two flops to avoid a
    // recovery violation on an asynchronous rst_n edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ==========================================================================
    //  Registers
    // ==========================================================================

    logic [3:0] ndiv;
    logic       enable;
    logic       bw_wide_set;
    logic       bw_force;
    logic [1:0] band_set;
    logic       band_force;
    logic       lol_sticky;
    state_t     state;

    logic write_control;
    logic write_force;
    logic write_status;
    logic enable_written;

    assign write_control = reg_write && reg_addr == 2'd0;
    assign write_force   = reg_write && reg_addr == 2'd1;
    assign write_status  = reg_write && reg_addr == 2'd2;
    assign enable_written = reg_wdata[0];

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ndiv        <= RESET_CONTROL[4:1];
            enable      <= RESET_CONTROL[0];
            bw_wide_set <= RESET_FORCE[4];
            bw_force    <= RESET_FORCE[3];
            band_set    <= RESET_FORCE[2:1];
            band_force  <= RESET_FORCE[0];
        end else begin
            if (write_control) begin
                ndiv   <= reg_wdata[4:1];
                enable <= reg_wdata[0];
            end
            if (write_force) begin
                bw_wide_set <= reg_wdata[4];
                bw_force    <= reg_wdata[3];
                band_set    <= reg_wdata[2:1];
                band_force  <= reg_wdata[0];
            end
        end
    end

    always_comb begin
        case (reg_addr)
            2'd0:    reg_rdata = {3'b000, ndiv, enable};
            2'd1:    reg_rdata = {3'b000, bw_wide_set, bw_force, band_set, band_force};
            2'd2:    reg_rdata = {state, band, lol_sticky, cal_fail, lock};
            default: reg_rdata = 8'h00;
        endcase
    end

    // ratio and pump scale from N, with N below 8 taken as 8
    function automatic logic [2:0] ratio_code(input logic [3:0] ratio);
        return ratio[3] ? ratio[2:0] : 3'd0;
    endfunction

    function automatic logic [1:0] scale_code(input logic [3:0] ratio);
        if (ratio >= 4'd12)      return 2'd3;
        else if (ratio >= 4'd10) return 2'd2;
        else if (ratio == 4'd9)  return 2'd1;
        else                     return 2'd0;
    endfunction

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            div_code <= ratio_code(RESET_CONTROL[4:1]);
            cp_scale <= scale_code(RESET_CONTROL[4:1]);
        end else begin
            div_code <= ratio_code(ndiv);
            cp_scale <= scale_code(ndiv);
        end
    end

    // ==========================================================================
    //  Feedback counter
    // ==========================================================================

    // The window enable crosses into the fb domain through two flops, so the
    // window opens and closes there with the same latency. The count holds
    // the fb edges inside the window and is read in the clk domain only after
    // DRAIN_CYCLES, when it is static. reset_n leaves the fb domain without
    // a synchronizer, which is safe because the count holds its value while
    // the window is closed.
    logic       window_en;
    logic [2:0] window_sync;
    logic [7:0] fb_count;

    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            window_sync <= 3'b000;
            fb_count    <= 8'd0;
        end else begin
            window_sync <= {window_sync[1:0], window_en};
            if (window_sync[1] && !window_sync[2])
                fb_count <= 8'd1;
            else if (window_sync[1] && fb_count != 8'hff)
                fb_count <= fb_count + 8'd1;
        end
    end

    // ==========================================================================
    //  Lock and loss-of-lock detect
    // ==========================================================================

    logic [QUIET_BITS-1:0]  quiet_count;
    logic [LOSS_WINDOW-1:0] wide_history;
    logic [LOSS_WINDOW-1:0] wide_window;
    logic [WIDE_BITS-1:0]   wide_count;
    logic                   tracking;
    logic                   lock_set;
    logic                   lock_clear;
    logic                   lock_next;

    assign tracking = state == TRACK && pump_en;

    // wide pulses in the last 16 cycles, this one included
    assign wide_window = {wide_history[LOSS_WINDOW-2:0], wide_pulse};

    always_comb begin
        wide_count = '0;
        for (int i = 0; i < LOSS_WINDOW; i++)
            wide_count = wide_count + WIDE_BITS'(wide_window[i]);
    end

    assign lock_set   = tracking && !lock && quiet && quiet_count == QUIET_BITS'(LOCK_CYCLES - 1);
    assign lock_clear = lock && wide_count >= WIDE_BITS'(LOSS_PULSES);

    // ==========================================================================
    //  Sequencer
    // ==========================================================================

    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] timer_next;
    logic [LOST_BITS-1:0]  lost_count;
    logic                  was_locked;
    phase_t                phase;
    phase_t                phase_next;
    step_t                 step;
    step_t                 step_next;
    state_t                state_next;
    logic [1:0]            trial;
    logic [1:0]            trial_next;
    logic                  window_next;
    logic                  cal_fail_next;
    logic                  done;
    logic                  reaches;
    logic                  too_fast;
    logic                  restart;

    assign done     = timer == '0;
    assign reaches  = fb_count >= 8'(REACH_COUNT);
    assign too_fast = fb_count >= 8'(FAST_COUNT);
    assign restart  = tracking && was_locked && !lock && lost_count == LOST_BITS'(RESTART_CYCLES - 1);

    always_comb begin
        state_next    = state;
        timer_next    = done ? '0 : timer - 1'b1;
        phase_next    = phase;
        step_next     = step;
        trial_next    = trial;
        window_next   = 1'b0;
        cal_fail_next = cal_fail;
        lock_next     = 1'b0;

        case (state)
            OFF:
                if (enable) begin
                    state_next = BIAS;
                    timer_next = TIMER_BITS'(BIAS_CYCLES - 1);
                end

            BIAS:
                if (done && band_force) begin
                    state_next = PRESET;
                    timer_next = TIMER_BITS'(PRESET_CYCLES - 1);
                end else if (done) begin
                    state_next = SEARCH;
                    step_next  = FIRST;
                    phase_next = SETTLING;
                    trial_next = 2'd1;
                    timer_next = TIMER_BITS'(SETTLE_CYCLES - 1);
                end

            // A band forced during the search ends it, because every later
            // count would be taken on the forced band and could end in
            // cal_fail.
            SEARCH:
                if (band_force) begin
                    state_next = PRESET;
                    timer_next = TIMER_BITS'(PRESET_CYCLES - 1);
                end else case (phase)
                    SETTLING:
                        if (done) begin
                            phase_next  = COUNTING;
                            window_next = 1'b1;
                            timer_next  = TIMER_BITS'(WINDOW_CYCLES - 1);
                        end

                    COUNTING: begin
                        window_next = !done;
                        if (done) begin
                            phase_next = DRAINING;
                            timer_next = TIMER_BITS'(DRAIN_CYCLES - 1);
                        end
                    end

                    default:
                        if (done) begin
                            phase_next = SETTLING;
                            timer_next = TIMER_BITS'(SETTLE_CYCLES - 1);
                            case (step)
                                FIRST: begin
                                    step_next  = SECOND;
                                    trial_next = {!reaches, 1'b0};
                                end

                                SECOND:
                                    if (!reaches && trial == 2'd2) begin
                                        step_next  = CONFIRM;
                                        trial_next = 2'd3;
                                    end else if (reaches && trial == 2'd0) begin
                                        // the bottom check follows a 0.5 V move of the preset
                                        step_next  = CONFIRM;
                                        timer_next = TIMER_BITS'(PRESET_CYCLES - 1);
                                    end else begin
                                        state_next = PRESET;
                                        trial_next = reaches ? trial : trial + 2'd1;
                                        timer_next = TIMER_BITS'(PRESET_CYCLES - 1);
                                    end

                                default:
                                    if (trial == 2'd3 ? !reaches : too_fast) begin
                                        state_next    = FAIL;
                                        cal_fail_next = 1'b1;
                                    end else begin
                                        state_next = PRESET;
                                        timer_next = TIMER_BITS'(PRESET_CYCLES - 1);
                                    end
                            endcase
                        end
                endcase

            PRESET:
                if (done) state_next = TRACK;

            TRACK: begin
                lock_next = lock_set || (lock && !lock_clear);
                if (restart) begin
                    state_next = BIAS;
                    lock_next  = 1'b0;
                    timer_next = TIMER_BITS'(BIAS_CYCLES - 1);
                end
            end

            default: ;
        endcase

        // A write of the control register restarts the sequence.
        if (write_control) begin
            state_next    = OFF;
            if (enable_written) state_next = BIAS;
            timer_next    = TIMER_BITS'(BIAS_CYCLES - 1);
            cal_fail_next = 1'b0;
            lock_next     = 1'b0;
            window_next   = 1'b0;
        end else if (!enable) begin
            state_next = OFF;
            lock_next  = 1'b0;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= OFF;
            timer     <= '0;
            phase     <= SETTLING;
            step      <= FIRST;
            trial     <= 2'd1;
            window_en <= 1'b0;
            cal_fail  <= 1'b0;
            lock      <= 1'b0;
        end else begin
            state     <= state_next;
            timer     <= timer_next;
            phase     <= phase_next;
            step      <= step_next;
            trial     <= trial_next;
            window_en <= window_next;
            cal_fail  <= cal_fail_next;
            lock      <= lock_next;
        end
    end

    // lock counters, loss-of-lock restart and sticky flag
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            quiet_count  <= '0;
            wide_history <= '0;
            lost_count   <= '0;
            was_locked   <= 1'b0;
            lol_sticky   <= 1'b0;
        end else begin
            if (!tracking || lock || !quiet || lock_set)
                quiet_count <= '0;
            else
                quiet_count <= quiet_count + 1'b1;

            if (lock && !lock_clear) wide_history <= wide_window;
            else                     wide_history <= '0;

            if (state_next != TRACK)  was_locked <= 1'b0;
            else if (lock)            was_locked <= 1'b1;

            if (!tracking || lock || restart) lost_count <= '0;
            else if (was_locked)              lost_count <= lost_count + 1'b1;

            // A loss in the cycle of a status write sets the flag, so that
            // the write cannot hide it.
            if (tracking && lock_clear) lol_sticky <= 1'b1;
            else if (write_status)      lol_sticky <= 1'b0;
        end
    end

    // ==========================================================================
    //  Analog controls
    // ==========================================================================

    // registered from the next state, so that no decode glitch reaches the
    // pump, the filter or the oscillator
    //
    // The preset is released in OFF to stop the current of the filter's level
    // divider in power-down. The filter then floats, and the preset charges it
    // again through the bias wait, well before the first search window.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pd      <= 1'b1;
            pump_en <= 1'b0;
            preset  <= 1'b0;
            level   <= LEVEL_MIDDLE;
            band    <= RESET_FORCE[0] ? RESET_FORCE[2:1] : 2'd1;
            bw_wide <= RESET_FORCE[3] ? RESET_FORCE[4] : 1'b1;
        end else begin
            pd      <= state_next == OFF;
            pump_en <= state_next == TRACK;
            preset  <= state_next != TRACK && state_next != OFF;

            if (state_next == SEARCH && step_next == CONFIRM && trial_next == 2'd0)
                level <= LEVEL_BOTTOM;
            else if (state_next == SEARCH || (state_next == BIAS && !band_force))
                level <= LEVEL_TOP;
            else
                level <= LEVEL_MIDDLE;

            band    <= band_force ? band_set : trial_next;
            bw_wide <= bw_force ? bw_wide_set : !lock_next;
        end
    end

endmodule
