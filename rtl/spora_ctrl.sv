// ==============================================================================
//  spora_ctrl.sv             start-up, lock detect and bandwidth control
// ==============================================================================

`timescale 1ns / 1ps

module spora_ctrl #(
    parameter int PRESET_CYCLES = 50
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       quiet,
    input  logic       wide_pulse,
    input  logic       bw_force,
    input  logic       bw_wide_set,
    input  logic       band_force,
    input  logic [1:0] band_set,
    output logic       lock,
    output logic       bw_wide,
    output logic       pump_en,
    output logic       preset,
    output logic [1:0] level,
    output logic [1:0] band
);

    localparam int LOCK_CYCLES   = 32;
    localparam int LOSS_WINDOW   = 16;
    localparam int LOSS_PULSES   = 4;
    localparam int PRESET_BITS   = $clog2(PRESET_CYCLES + 1);
    localparam int QUIET_BITS    = $clog2(LOCK_CYCLES);
    localparam int WIDE_BITS     = $clog2(LOSS_WINDOW + 1);
    localparam logic [1:0] LEVEL_MIDDLE = 2'b01;

    // Every flop runs on the falling edge of the reference, half a cycle away
    // from the PFD pulses, so that neither pump nor filter changes mid-pulse.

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
    //  Start-up sequencer
    // ==========================================================================

    logic [PRESET_BITS-1:0] preset_count;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            preset_count <= '0;
            preset       <= 1'b1;
            pump_en      <= 1'b0;
            level        <= LEVEL_MIDDLE;
        end else if (preset) begin
            preset_count <= preset_count + 1'b1;
            if (preset_count == PRESET_BITS'(PRESET_CYCLES - 1)) begin
                preset  <= 1'b0;
                pump_en <= 1'b1;
            end
        end
    end

    // ==========================================================================
    //  Lock and loss-of-lock detect
    // ==========================================================================

    logic [QUIET_BITS-1:0]  quiet_count;
    logic [LOSS_WINDOW-1:0] wide_history;
    logic [LOSS_WINDOW-1:0] wide_window;
    logic [WIDE_BITS-1:0]   wide_count;
    logic                   lock_set;
    logic                   lock_clear;
    logic                   lock_next;

    // wide pulses in the last 16 cycles, this one included
    assign wide_window = {wide_history[LOSS_WINDOW-2:0], wide_pulse};

    always_comb begin
        wide_count = '0;
        for (int i = 0; i < LOSS_WINDOW; i++)
            wide_count = wide_count + WIDE_BITS'(wide_window[i]);
    end

    assign lock_set   = pump_en && !lock && quiet && quiet_count == QUIET_BITS'(LOCK_CYCLES - 1);
    assign lock_clear = lock && wide_count >= WIDE_BITS'(LOSS_PULSES);
    assign lock_next  = lock_set || (lock && !lock_clear);

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            quiet_count  <= '0;
            wide_history <= '0;
            lock         <= 1'b0;
        end else begin
            lock <= lock_next;

            // quiet run, counted only while unlocked
            if (!pump_en || lock || !quiet)
                quiet_count <= '0;
            else if (!lock_set)
                quiet_count <= quiet_count + 1'b1;

            // wide pulse history, kept only while locked
            if (lock && !lock_clear) wide_history <= wide_window;
            else                     wide_history <= '0;
        end
    end

    // ==========================================================================
    //  Bandwidth mode and band
    // ==========================================================================

    // band_force has no effect yet because there is no band search. The
    // register block will use it to choose between band_set and the search.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bw_wide <= 1'b1;
            band    <= 2'b00;
        end else begin
            bw_wide <= bw_force ? bw_wide_set : !lock_next;
            band    <= band_set;
        end
    end

endmodule
