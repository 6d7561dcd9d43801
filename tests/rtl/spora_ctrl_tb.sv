// ==============================================================================
//  spora_ctrl_tb.sv          directed testbench for spora_ctrl
// ==============================================================================

`timescale 1ns / 1fs

module spora_ctrl_tb;

    localparam int  BIAS_CYCLES   = 4;
    localparam int  PRESET_CYCLES = 3;
    localparam int  LOCK_CYCLES   = 32;
    localparam real PERIOD        = 20.0;
    localparam real VALID_DELAY   = 2.0;
    localparam time TIMEOUT       = 2ms;

    localparam logic [2:0] OFF    = 3'd0;
    localparam logic [2:0] BIAS   = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] PRESET = 3'd3;
    localparam logic [2:0] TRACK  = 3'd4;
    localparam logic [2:0] FAIL   = 3'd5;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b1;
    logic       fb         = 1'b0;
    logic       quiet      = 1'b0;
    logic       wide_pulse = 1'b0;
    logic       reg_write  = 1'b0;
    logic [1:0] reg_addr   = 2'd0;
    logic [7:0] reg_wdata  = 8'h00;
    logic [7:0] reg_rdata;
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

    int  failures        = 0;
    int  unknown_outputs = 0;
    bit  reset_seen      = 1'b0;
    real last_fall       = -1.0;

    spora_ctrl #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .PRESET_CYCLES (PRESET_CYCLES)
    ) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    //  Ring stand-in
    // ==========================================================================

    // fb gives exactly top_counts[band] edges in 32 reference cycles while
    // the level is at the top, and bottom_count for band 0 at the bottom.
    int top_counts [0:3] = '{30, 30, 30, 30};
    int bottom_count     = 20;

    initial begin
        #3.3;
        forever begin
            int  edges;
            edges = (level === 2'b00 && band === 2'd0) ? bottom_count : top_counts[band === 2'bxx ? 0 : band];
            fb = 1'b1;
            #(32.0 * PERIOD / edges / 2.0);
            fb = 1'b0;
            #(32.0 * PERIOD / edges / 2.0);
        end
    end

    // ==========================================================================
    //  Monitors
    // ==========================================================================

    always @(negedge clk) last_fall = $realtime;

    // An output may move at a falling edge, or at once when rst_n asserts.
    always @(pd, pump_en, bw_wide, preset, level, band, div_code, cp_scale, lock, cal_fail) begin
        if (reset_seen && rst_n && $realtime != last_fall) begin
            failures++;
            $display("FAIL  output changed off the falling edge at %0.3f ns", $realtime);
        end
    end

    // Icarus 13 gives $isunknown of a concatenation as 1, so XOR-reduce it.
    always @(pd, pump_en, bw_wide, preset, level, band, div_code, cp_scale, lock, cal_fail, reg_rdata, clk) begin
        if (reset_seen && (^{pd, pump_en, bw_wide, preset, level, band, div_code, cp_scale, lock, cal_fail,
                             reg_rdata}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10) $display("FAIL  unknown output at %0.3f ns", $realtime);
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
            $display("FAIL  %s at %0.3f ns: state=%0d pd=%b pump_en=%b preset=%b level=%b band=%0d bw_wide=%b lock=%b cal_fail=%b",
                     name, $realtime, dut.state, pd, pump_en, preset, level, band, bw_wide, lock, cal_fail);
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

    // a register write in the same cycle as a PWD result
    task automatic cycle_write(input logic q, input logic w, input logic [1:0] address, input logic [7:0] data);
        @(posedge clk);
        quiet      = 1'bx;
        wide_pulse = 1'bx;
        #(VALID_DELAY);
        quiet      = q;
        wide_pulse = w;
        reg_write  = 1'b1;
        reg_addr   = address;
        reg_wdata  = data;
        @(negedge clk);
        #1;
        reg_write = 1'b0;
    endtask

    // sampled on the falling edge, like every other input
    task automatic write_register(input logic [1:0] address, input logic [7:0] data);
        @(posedge clk);
        #(VALID_DELAY);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge clk);
        #1;
        reg_write = 1'b0;
    endtask

    task automatic check_register(input string name, input logic [1:0] address, input logic [7:0] expected);
        reg_addr = address;
        #0.1;
        check($sformatf("%s (read %h, expected %h)", name, reg_rdata, expected), reg_rdata === expected);
    endtask

    task automatic reset_controller();
        @(posedge clk);
        #3;
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        check("reset: pd, preset and pumps off", pd === 1'b1 && preset === 1'b0 && pump_en === 1'b0);
        check("reset: wide, no lock", bw_wide === 1'b1 && lock === 1'b0 && cal_fail === 1'b0);
        check("reset: middle level", level === 2'b01);
        middle_cycles(3);
        @(negedge clk);
        #5;
        rst_n = 1'b1;
        middle_cycles(3);
        check("reset: off", dut.state === OFF && pd === 1'b1);
    endtask

    task automatic wait_state(input logic [2:0] wanted, input int limit);
        for (int i = 0; i < limit && dut.state !== wanted; i++) middle_cycles(1);
        check($sformatf("reached state %0d", wanted), dut.state === wanted);
    endtask

    // Count from a non-quiet cycle, so that every case starts from zero.
    task automatic acquire_lock();
        middle_cycles(1);
        quiet_cycles(LOCK_CYCLES - 1);
        check("no lock after 31 quiet cycles", lock === 1'b0 && bw_wide === 1'b1);
        quiet_cycles(1);
        check("lock after 32 quiet cycles", lock === 1'b1 && bw_wide === 1'b0);
    endtask

    // enable with band 2 forced and N = 10, up to the pumps
    task automatic start_forced();
        write_register(2'd1, 8'h05);
        write_register(2'd0, {3'b000, 4'd10, 1'b1});
        check("bias after enable", dut.state === BIAS && pd === 1'b0 && preset === 1'b1 && level === 2'b01);
        wait_state(TRACK, BIAS_CYCLES + PRESET_CYCLES + 2);
        check("pumps on, preset off", pump_en === 1'b1 && preset === 1'b0 && band === 2'd2);
    endtask

    // one band search from enable, with the stand-in ring
    task automatic search(input int b0, input int b1, input int b2, input int b3, input int bottom,
                          input int expected_band, input logic expect_fail);
        string name;
        name = $sformatf("search %0d %0d %0d %0d bottom %0d", b0, b1, b2, b3, bottom);
        top_counts   = '{b0, b1, b2, b3};
        bottom_count = bottom;
        write_register(2'd1, 8'h00);
        write_register(2'd0, {3'b000, 4'd10, 1'b1});
        wait_state(SEARCH, BIAS_CYCLES + 2);
        check({name, ": top level in search"}, level === 2'b10 && preset === 1'b1 && pump_en === 1'b0);
        for (int i = 0; i < 400 && dut.state === SEARCH; i++) middle_cycles(1);
        if (expect_fail) begin
            check({name, ": cal_fail"}, dut.state === FAIL && cal_fail === 1'b1);
            check({name, ": pumps off"}, pump_en === 1'b0 && preset === 1'b1);
            middle_cycles(20);
            check({name, ": stays failed"}, dut.state === FAIL && pump_en === 1'b0 && cal_fail === 1'b1);
            check_register({name, ": status"}, 2'd2, {FAIL, band, 1'b0, 1'b1, 1'b0});
        end else begin
            check({name, ": preset"}, dut.state === PRESET && cal_fail === 1'b0 && level === 2'b01);
            check($sformatf("%s: band %0d chosen", name, expected_band), band === 2'(expected_band));
        end
    endtask

    // ==========================================================================
    //  Cases
    // ==========================================================================

    initial begin
        reset_controller();

        // registers and codes from N
        write_register(2'd1, 8'h1f);
        check_register("force register", 2'd1, 8'h1f);
        check_register("register 3 reads zero", 2'd3, 8'h00);
        for (int ratio = 7; ratio <= 15; ratio++) begin
            write_register(2'd0, {3'b000, 4'(ratio), 1'b0});
            middle_cycles(1);
            check_register($sformatf("control register, N = %0d", ratio), 2'd0, {3'b000, 4'(ratio), 1'b0});
            check($sformatf("div_code, N = %0d", ratio), div_code === (ratio < 8 ? 3'd0 : 3'(ratio - 8)));
            check($sformatf("cp_scale, N = %0d", ratio),
                  cp_scale === (ratio >= 12 ? 2'd3 : ratio >= 10 ? 2'd2 : ratio == 9 ? 2'd1 : 2'd0));
            check("still off", dut.state === OFF && pd === 1'b1);
        end
        write_register(2'd1, 8'h00);

        // band search by the count rule
        search(30, 36, 40, 44, 20, 1, 1'b0);
        search(34, 38, 42, 46, 32, 0, 1'b0);
        search(33, 37, 41, 45, 20, 1, 1'b0);
        search(20, 25, 34, 40, 16, 2, 1'b0);
        search(20, 25, 33, 34, 16, 3, 1'b0);
        search(20, 25, 30, 33, 16, 0, 1'b1);
        search(36, 40, 44, 48, 33, 0, 1'b1);

        // A band forced during the search ends it. Every band counts 33, so
        // the search alone would end in cal_fail.
        top_counts   = '{33, 33, 33, 33};
        bottom_count = 20;
        write_register(2'd1, 8'h00);
        write_register(2'd0, {3'b000, 4'd10, 1'b1});
        wait_state(SEARCH, BIAS_CYCLES + 2);
        middle_cycles(15);
        check("counting when the force is written", dut.state === SEARCH && dut.window_en === 1'b1);
        write_register(2'd1, 8'h05);
        middle_cycles(1);
        check("forced band ends the search", dut.state === PRESET && dut.window_en === 1'b0 && band === 2'd2);
        check("middle level, no cal_fail", level === 2'b01 && cal_fail === 1'b0);
        wait_state(TRACK, PRESET_CYCLES + 2);
        check("tracking in the forced band", pump_en === 1'b1 && band === 2'd2 && cal_fail === 1'b0);

        // a write after cal_fail starts again
        search(20, 25, 30, 36, 16, 3, 1'b0);
        wait_state(TRACK, PRESET_CYCLES + 2);
        check("tracking after the search", pump_en === 1'b1 && preset === 1'b0 && band === 2'd3);

        // enable off powers down
        write_register(2'd0, {3'b000, 4'd10, 1'b0});
        check("disable", dut.state === OFF && pd === 1'b1 && pump_en === 1'b0 && preset === 1'b0);

        // lock after exactly 32 quiet cycles
        start_forced();
        acquire_lock();
        quiet_cycles(5);
        check("lock held", lock === 1'b1 && bw_wide === 1'b0);
        check_register("status in lock", 2'd2, {TRACK, 2'd2, 1'b0, 1'b0, 1'b1});

        // wide pulses that must not clear lock
        repeat (3) cycle(1'b0, 1'b1);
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
        check_register("lol_sticky set", 2'd2, {TRACK, 2'd2, 1'b1, 1'b0, 1'b0});
        write_register(2'd2, 8'h00);
        check_register("lol_sticky cleared by a write", 2'd2, {TRACK, 2'd2, 1'b0, 1'b0, 1'b0});

        // A status write in the cycle of a new loss must not hide it.
        quiet_cycles(LOCK_CYCLES);
        check("relocked before the clear", lock === 1'b1);
        repeat (3) cycle(1'b0, 1'b1);
        cycle_write(1'b0, 1'b1, 2'd2, 8'h00);
        check("lock cleared by the pulse that comes with the write", lock === 1'b0);
        check_register("lol_sticky set by the loss beside the write", 2'd2, {TRACK, 2'd2, 1'b1, 1'b0, 1'b0});
        write_register(2'd2, 8'h04);
        check_register("lol_sticky cleared out of lock", 2'd2, {TRACK, 2'd2, 1'b0, 1'b0, 1'b0});
        middle_cycles(40);
        check_register("lol_sticky stays clear without a loss", 2'd2, {TRACK, 2'd2, 1'b0, 1'b0, 1'b0});

        // quiet count restarts after loss of lock
        quiet_cycles(LOCK_CYCLES - 1);
        check("no relock after 31 quiet cycles", lock === 1'b0 && bw_wide === 1'b1);
        quiet_cycles(1);
        check("relock after 32 quiet cycles", lock === 1'b1 && bw_wide === 1'b0);

        // a non-quiet cycle restarts the count
        repeat (4) cycle(1'b0, 1'b1);
        check("4 adjacent wide pulses clear lock", lock === 1'b0 && bw_wide === 1'b1);
        quiet_cycles(LOCK_CYCLES - 1);
        middle_cycles(1);
        quiet_cycles(LOCK_CYCLES - 1);
        check("no lock after 31 + 31 quiet cycles", lock === 1'b0);
        cycle(1'b0, 1'b1);
        quiet_cycles(LOCK_CYCLES - 1);
        check("no lock after a wide cycle and 31", lock === 1'b0);
        quiet_cycles(1);
        check("lock after 32 quiet cycles in a row", lock === 1'b1 && bw_wide === 1'b0);

        // a loss of lock lasting 200 cycles restarts the sequence
        repeat (4) cycle(1'b0, 1'b1);
        check("lock lost", lock === 1'b0 && dut.state === TRACK);
        middle_cycles(199);
        check("still tracking after 199 cycles", dut.state === TRACK && pump_en === 1'b1);
        middle_cycles(1);
        check("restart after 200 cycles", dut.state === BIAS && pump_en === 1'b0 && preset === 1'b1);
        wait_state(TRACK, BIAS_CYCLES + PRESET_CYCLES + 2);

        // a loss shorter than 200 cycles does not
        acquire_lock();
        repeat (4) cycle(1'b0, 1'b1);
        middle_cycles(150);
        acquire_lock();
        repeat (4) cycle(1'b0, 1'b1);
        middle_cycles(100);
        check("no restart after two short losses", dut.state === TRACK);

        // bw_force, both ways and through loss of lock; outputs follow a
        // write of the force register one cycle later
        acquire_lock();
        write_register(2'd1, 8'h1d);
        middle_cycles(1);
        check("force wide in lock", bw_wide === 1'b1 && lock === 1'b1);
        write_register(2'd1, 8'h0d);
        middle_cycles(1);
        check("force narrow in lock", bw_wide === 1'b0 && lock === 1'b1);
        repeat (4) cycle(1'b0, 1'b1);
        check("force narrow holds after loss of lock", bw_wide === 1'b0 && lock === 1'b0);
        write_register(2'd1, 8'h05);
        middle_cycles(1);
        check("release force out of lock", bw_wide === 1'b1 && lock === 1'b0);

        // forced band
        for (int code = 0; code < 4; code++) begin
            write_register(2'd1, {3'b000, 2'b00, 2'(code), 1'b1});
            middle_cycles(1);
            check($sformatf("forced band %0d", code), band === 2'(code));
        end

        // a write of N restarts from the bias wait
        write_register(2'd1, 8'h05);
        acquire_lock();
        write_register(2'd0, {3'b000, 4'd12, 1'b1});
        check("restart on a write of N", dut.state === BIAS && lock === 1'b0 && pump_en === 1'b0 && preset === 1'b1);
        middle_cycles(1);
        check("codes follow N", div_code === 3'd4 && cp_scale === 2'd3);
        wait_state(TRACK, BIAS_CYCLES + PRESET_CYCLES + 2);

        // reset while locked
        acquire_lock();
        reset_controller();
        check_register("control register after reset", 2'd0, 8'h00);
        check_register("force register after reset", 2'd1, 8'h00);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "spora_ctrl_tb failed");
        $display("PASS");
        $finish;
    end

endmodule
