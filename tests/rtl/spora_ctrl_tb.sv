// ==============================================================================
//  spora_ctrl_tb.sv          self-checking testbench for spora_ctrl
// ==============================================================================

`timescale 1ns / 1ps

module spora_ctrl_tb;

    localparam int    PRESET_CYCLES = 50;
    localparam int    LOCK_CYCLES   = 32;
    localparam real   PERIOD        = 20.0;
    localparam real   VALID_DELAY   = 2.0;
    localparam time   TIMEOUT       = 200us;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       quiet = 1'b0;
    logic       wide_pulse = 1'b0;
    logic       bw_force = 1'b0;
    logic       bw_wide_set = 1'b0;
    logic       band_force = 1'b0;
    logic [1:0] band_set = 2'b00;
    logic       lock;
    logic       bw_wide;
    logic       pump_en;
    logic       preset;
    logic [1:0] level;
    logic [1:0] band;

    int  failures = 0;
    int  unknown_outputs = 0;
    bit  reset_seen = 1'b0;
    real last_fall = -1.0;

    spora_ctrl #(.PRESET_CYCLES(PRESET_CYCLES)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    //  Monitors
    // ==========================================================================

    always @(negedge clk) last_fall = $realtime;

    // An output may move at a falling edge, or at once when rst_n asserts.
    always @(lock, bw_wide, pump_en, preset, level, band) begin
        if (reset_seen && rst_n && $realtime != last_fall) begin
            failures++;
            $display("FAIL  output changed off the falling edge at %0.3f ns", $realtime);
        end
    end

    // Icarus 13 gives $isunknown of a concatenation as 1, so XOR-reduce it.
    always @(lock, bw_wide, pump_en, preset, level, band, clk) begin
        if (reset_seen && (^{lock, bw_wide, pump_en, preset, level, band}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("FAIL  unknown output at %0.3f ns: lock=%b bw_wide=%b pump_en=%b preset=%b level=%b band=%b",
                         $realtime, lock, bw_wide, pump_en, preset, level, band);
        end
    end

    initial begin
        #TIMEOUT;
        $display("FAIL  time-out");
        $fatal(1);
    end

    // ==========================================================================
    //  Stimulus helpers
    // ==========================================================================

    task automatic check(input string name, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL  %s at %0.3f ns: lock=%b bw_wide=%b pump_en=%b preset=%b level=%b band=%b",
                     name, $realtime, lock, bw_wide, pump_en, preset, level, band);
        end
    endtask

    // One reference cycle whose PWD result is (q, w). The PWD levels are
    // unknown for 2 ns after the rising edge, so a rising-edge sample shows
    // up as an unknown output.
    task automatic cycle(input logic q, input logic w);
        @(posedge clk);
        quiet      = 1'bx;
        wide_pulse = 1'bx;
        #(VALID_DELAY);
        quiet      = q;
        wide_pulse = w;
        @(negedge clk);
        #1;
    endtask

    task automatic quiet_cycles(input int count);
        repeat (count) cycle(1'b1, 1'b0);
    endtask

    // neither quiet nor wide: a pulse between the two thresholds
    task automatic middle_cycles(input int count);
        repeat (count) cycle(1'b0, 1'b0);
    endtask

    task automatic reset_and_start();
        @(posedge clk);
        #3;
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        check("reset: preset",  preset === 1'b1);
        check("reset: pump_en", pump_en === 1'b0);
        check("reset: bw_wide", bw_wide === 1'b1);
        check("reset: lock",    lock === 1'b0);
        check("reset: level",   level === 2'b01);
        quiet_cycles(3);

        // Release between edges with quiet cycles, which must not count. The
        // first two falling edges only release the internal reset.
        @(negedge clk);
        #5;
        rst_n = 1'b1;
        for (int i = 1; i <= PRESET_CYCLES + 1; i++) begin
            cycle(1'b1, 1'b0);
            check($sformatf("preset held at edge %0d", i), preset === 1'b1 && pump_en === 1'b0 && level === 2'b01);
            check("no lock in preset", lock === 1'b0);
            check("bw_wide in preset", bw_wide === (i > 2 && bw_force ? bw_wide_set : 1'b1));
        end
        cycle(1'b1, 1'b0);
        check("preset released", preset === 1'b0 && pump_en === 1'b1);
        check("wide after preset", bw_wide === (bw_force ? bw_wide_set : 1'b1) && lock === 1'b0);
    endtask

    // Count from a non-quiet cycle, so that every case starts from zero.
    task automatic acquire_lock();
        middle_cycles(1);
        quiet_cycles(LOCK_CYCLES - 1);
        check("no lock after 31 quiet cycles", lock === 1'b0 && bw_wide === 1'b1);
        quiet_cycles(1);
        check("lock after 32 quiet cycles", lock === 1'b1 && bw_wide === 1'b0);
    endtask

    // ==========================================================================
    //  Cases
    // ==========================================================================

    initial begin
        reset_and_start();

        // lock after exactly 32 quiet cycles
        acquire_lock();
        quiet_cycles(5);
        check("lock held", lock === 1'b1 && bw_wide === 1'b0);

        // wide pulses that must not clear lock
        cycle(1'b0, 1'b1);
        cycle(1'b0, 1'b1);
        cycle(1'b0, 1'b1);
        quiet_cycles(16);
        check("3 wide pulses keep lock", lock === 1'b1 && bw_wide === 1'b0);
        cycle(1'b0, 1'b1);
        middle_cycles(4);
        cycle(1'b0, 1'b1);
        middle_cycles(4);
        cycle(1'b0, 1'b1);
        middle_cycles(5);
        cycle(1'b0, 1'b1);
        check("4 wide pulses over 17 cycles keep lock", lock === 1'b1 && bw_wide === 1'b0);
        quiet_cycles(16);
        cycle(1'b0, 1'b1);
        middle_cycles(6);
        cycle(1'b0, 1'b1);
        middle_cycles(6);
        cycle(1'b0, 1'b1);
        middle_cycles(6);
        cycle(1'b0, 1'b1);
        check("4 wide pulses over 22 cycles keep lock", lock === 1'b1 && bw_wide === 1'b0);
        quiet_cycles(16);

        // 4 wide pulses within 16 cycles clear lock
        cycle(1'b0, 1'b1);
        middle_cycles(4);
        cycle(1'b0, 1'b1);
        quiet_cycles(4);
        cycle(1'b0, 1'b1);
        middle_cycles(4);
        check("lock before 4th wide pulse", lock === 1'b1 && bw_wide === 1'b0);
        cycle(1'b0, 1'b1);
        check("4 wide pulses over 16 cycles clear lock", lock === 1'b0 && bw_wide === 1'b1);

        // quiet count restarts after loss of lock
        quiet_cycles(LOCK_CYCLES - 1);
        check("no relock after 31 quiet cycles", lock === 1'b0 && bw_wide === 1'b1);
        quiet_cycles(1);
        check("relock after 32 quiet cycles", lock === 1'b1 && bw_wide === 1'b0);

        repeat (4) cycle(1'b0, 1'b1);
        check("4 adjacent wide pulses clear lock", lock === 1'b0 && bw_wide === 1'b1);

        // a non-quiet cycle restarts the count
        quiet_cycles(LOCK_CYCLES - 1);
        middle_cycles(1);
        quiet_cycles(LOCK_CYCLES - 1);
        check("no lock after 31 + 31 quiet cycles", lock === 1'b0);
        cycle(1'b0, 1'b1);
        quiet_cycles(LOCK_CYCLES - 1);
        check("no lock after a wide cycle and 31", lock === 1'b0);
        quiet_cycles(1);
        check("lock after 32 quiet cycles in a row", lock === 1'b1 && bw_wide === 1'b0);

        // bw_force while locked
        @(posedge clk);
        #3;
        bw_force    = 1'b1;
        bw_wide_set = 1'b1;
        #1;
        check("force waits for the falling edge", bw_wide === 1'b0);
        @(negedge clk);
        #1;
        check("force wide in lock", bw_wide === 1'b1 && lock === 1'b1);
        quiet_cycles(3);
        check("force wide held", bw_wide === 1'b1 && lock === 1'b1);
        bw_wide_set = 1'b0;
        quiet_cycles(1);
        check("force narrow in lock", bw_wide === 1'b0 && lock === 1'b1);

        // bw_force through loss of lock
        repeat (4) cycle(1'b0, 1'b1);
        check("force narrow holds after loss of lock", bw_wide === 1'b0 && lock === 1'b0);
        bw_wide_set = 1'b1;
        middle_cycles(1);
        check("force wide out of lock", bw_wide === 1'b1 && lock === 1'b0);
        bw_wide_set = 1'b0;
        middle_cycles(1);
        check("force narrow out of lock", bw_wide === 1'b0 && lock === 1'b0);
        bw_force = 1'b0;
        middle_cycles(1);
        check("release force out of lock", bw_wide === 1'b1 && lock === 1'b0);

        // band follows band_set
        for (int code = 0; code < 8; code++) begin
            band_force = code[2];
            band_set   = code[1:0];
            middle_cycles(1);
            check($sformatf("band %0d", code[1:0]), band === code[1:0]);
        end

        // reset while locked, with force and band set
        acquire_lock();
        bw_force    = 1'b1;
        bw_wide_set = 1'b0;
        band_set    = 2'b10;
        reset_and_start();
        check("band after reset", band === 2'b10);
        bw_force = 1'b0;
        middle_cycles(1);
        acquire_lock();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "spora_ctrl_tb failed");
        $display("PASS");
        $finish;
    end

endmodule
