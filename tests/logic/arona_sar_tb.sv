// ARONA trim search testbench
`timescale 1ns/1ps

module arona_sar_tb;

    localparam real PERIOD_NS       = 100.0;
    localparam real AZ_LEAD_NS      = 25.0;
    localparam real LATCH_DELAY_NS  = 40.0;
    localparam real COMPARE_NS      = 5.0;
    localparam int  MAX_CAL_CYCLES  = 40;
    localparam int  FIRST_TRIAL     = 18;
    localparam int  HOLD_CYCLES     = 20;
    localparam int  TIMEOUT_CYCLES  = 60;

    logic       clk = 1'b0;
    logic       en;
    logic       cmp = 1'bx;
    logic [4:0] code;
    logic       cal_done;
    logic       az;
    logic       test;
    logic       latch;

    int  failures;
    int  target;
    int  edge_count;
    int  done_edge;
    int  first_az_edge;
    int  test_rises;
    int  latch_rises;
    int  activity;
    int  gated_edges;
    int  first_code;
    int  decisions;
    real az_fall_time;
    real test_rise_time;

    arona_sar dut (.*);

    always #(PERIOD_NS / 2.0) clk = !clk;

    // Model the comparator
    // Its output is valid only while latch is high, so the search must sample
    // it before latch falls.
    always @(posedge latch) cmp <= #(COMPARE_NS) (code <= 5'(target));
    always @(negedge latch) cmp = 1'bx;

    // Count clock edges since en rose
    always @(posedge clk) edge_count++;

    // Track the trial sequence
    always @(posedge az) begin
        if (en && first_az_edge < 0) begin
            first_az_edge = edge_count;
            if (code !== 5'b10000)
                fail($sformatf("first trial began at code %0d, expected 16", code));
        end
    end

    always @(negedge az) az_fall_time = $realtime;

    always @(posedge test) begin
        if (en) begin
            test_rises++;
            if (az !== 1'b0)
                fail($sformatf("test rose while az was %b", az));
            else if ($realtime - az_fall_time < AZ_LEAD_NS)
                fail($sformatf("az fell only %0.1f ns before test rose", $realtime - az_fall_time));
        end
        test_rise_time = $realtime;
    end

    always @(posedge latch) begin
        if (en) begin
            check_trial();
            latch_rises++;
            if (test !== 1'b1)
                fail("latch rose while test was low");
            else if ($realtime - test_rise_time < LATCH_DELAY_NS)
                fail($sformatf("latch rose only %0.1f ns after test", $realtime - test_rise_time));
        end
    end

    // Count activity for the hold check
    always @(code or az or test or latch) activity++;
    always @(posedge dut.gated_clk) gated_edges++;

    task automatic fail(input string message);
        failures++;
        $display("FAIL target %0d at %0t: %s", target, $time, message);
    endtask

    // Check the trial code against the decided bits
    task automatic check_trial();
        int bit_index;
        logic [4:0] expected;
        bit_index = 4 - latch_rises;
        if (bit_index < 0) begin
            fail("more than five trials");
        end else begin
            expected = 5'(((target >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index));
            if (code !== expected)
                fail($sformatf("trial for bit %0d is %0d, expected %0d", bit_index, code, expected));
        end
    endtask

    // Check the reset values while en is low
    task automatic check_reset(input string when);
        if (code !== 5'b10000 || cal_done !== 1'b0 || az !== 1'b0 || test !== 1'b0 || latch !== 1'b0)
            fail($sformatf("%s: outputs are code %0d cal_done %b az %b test %b latch %b, expected the reset values",
                           when, code, cal_done, az, test, latch));
    endtask

    // Clear the run records as en rises
    task automatic clear_records();
        edge_count     = 0;
        first_az_edge  = -1;
        test_rises     = 0;
        latch_rises    = 0;
        az_fall_time   = -1.0e9;
        test_rise_time = -1.0e9;
    endtask

    // Raise en away from the clock edges and clear the run records
    task automatic raise_enable(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
        clear_records();
        en = 1'b1;
    endtask

    // Pulse en low away from the clock edges and check the reset while it is low
    task automatic pulse_enable(input real offset_ns, input real width_ns, input string when);
        @(posedge clk);
        #(offset_ns);
        en = 1'b0;
        #1;
        check_reset(when);
        #(width_ns - 1.0);
        clear_records();
        en = 1'b1;
    endtask

    // Drop en between clock edges and check the asynchronous reset
    task automatic drop_enable(input string when);
        @(posedge clk);
        #(PERIOD_NS * 0.7);
        en = 1'b0;
        #1;
        check_reset(when);
    endtask

    // Check a finished calibration and the hold after it
    task automatic check_calibration(input string run);
        int activity_at_done;
        int gated_at_done;
        logic [4:0] final_code;

        done_edge = edge_count;

        if (done_edge > MAX_CAL_CYCLES)
            fail($sformatf("cal_done rose %0d cycles after en, limit %0d", done_edge, MAX_CAL_CYCLES));
        if (first_az_edge < FIRST_TRIAL)
            fail($sformatf("first trial began %0d cycles after en, before the settling wait ended", first_az_edge));
        if (test_rises != 5 || latch_rises != 5)
            fail($sformatf("%0d test and %0d latch pulses, expected 5 of each", test_rises, latch_rises));
        if (code !== 5'(target))
            fail($sformatf("final code %0d, expected %0d", code, target));
        if (az !== 1'b0 || test !== 1'b0 || latch !== 1'b0)
            fail($sformatf("az %b test %b latch %b at cal_done, expected all low", az, test, latch));

        final_code       = code;
        activity_at_done = activity;
        gated_at_done    = gated_edges;
        repeat (HOLD_CYCLES) @(posedge clk);
        #1;

        if (activity != activity_at_done)
            fail("code, az, test or latch moved after cal_done");
        if (gated_edges != gated_at_done)
            fail($sformatf("gated clock pulsed %0d times after cal_done", gated_edges - gated_at_done));
        if (code !== final_code || cal_done !== 1'b1)
            fail($sformatf("code %0d cal_done %b after the hold, expected %0d and 1", code, cal_done, final_code));

        $display("target %0d, %s: code %0d, cal_done after %0d cycles", target, run, code, done_edge);
    endtask

    // Wait a bounded time for a trial to begin
    task automatic wait_for_trial(input int trial);
        int cycles;

        cycles = 0;
        while (latch_rises < trial && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (latch_rises < trial)
            fail($sformatf("trial %0d did not begin within %0d cycles", trial, TIMEOUT_CYCLES));
    endtask

    // Wait for cal_done and check the calibration
    task automatic finish_calibration(input string run);
        int cycles;

        cycles = 0;
        while (cal_done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (cal_done !== 1'b1)
            fail($sformatf("cal_done did not rise within %0d cycles", TIMEOUT_CYCLES));
        else
            check_calibration(run);
    endtask

    // Run one full calibration and check it
    task automatic calibrate(input real offset_ns, input string run);
        raise_enable(offset_ns);
        finish_calibration(run);
    endtask

    // Give the en pulses after cal_done, each edge at least 10 ns from a clock edge
    // The first two stay inside one clock phase, high and then low.
    function automatic real pulse_offset_ns(input int index);
        case (index % 6)
            0:       return 10.0;
            1:       return 60.0;
            2:       return 20.0;
            3:       return 70.0;
            4:       return 35.0;
            default: return 85.0;
        endcase
    endfunction

    function automatic real pulse_width_ns(input int index);
        case (index % 6)
            0:       return 5.0;
            1:       return 20.0;
            2:       return 1000.0;
            3:       return 115.0;
            4:       return 340.0;
            default: return 45.0;
        endcase
    endfunction

    // Check that a rerun ended on the first run's code
    task automatic check_same_code(input string when);
        if (code !== 5'(first_code))
            fail($sformatf("%s: code %0d, the first run ended on %0d", when, code, first_code));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        failures = 0;
        target   = 0;

        // Drive en from unknown to low, because only an edge on en clears the
        // registers in simulation.
        en = 1'b0;
        #1;
        check_reset("power-up with en low");

        for (int t = 0; t < 32; t++) begin
            target = t;
            repeat (3) @(posedge clk);
            #1;
            check_reset("en low");

            // Abort a calibration midway
            raise_enable(10.0 + (17 * t) % 80);
            repeat (3 + t) @(posedge clk);
            drop_enable($sformatf("en dropped after %0d cycles", 3 + t));
            repeat (2) @(posedge clk);

            // Recalibrate in full
            calibrate(10.0 + (29 * t) % 80, "first run");
            first_code = code;
            drop_enable("en dropped after cal_done");

            // Drop en in the middle of a search, then rerun it
            // The drop lands in one of the four phases of the trial that
            // follows the given number of decisions.
            decisions = 1 + t % 4;
            raise_enable(10.0 + (37 * t) % 80);
            wait_for_trial(decisions);
            repeat ((t / 4) % 4) @(posedge clk);
            if (cal_done !== 1'b0)
                fail("the search ended before en fell");
            drop_enable($sformatf("en dropped after decision %0d", decisions));
            repeat (2) @(posedge clk);
            calibrate(10.0 + (43 * t) % 80, $sformatf("rerun after en fell after decision %0d", decisions));
            check_same_code("rerun after en fell in the search");

            // Pulse en low after cal_done, then rerun
            pulse_enable(pulse_offset_ns(t), pulse_width_ns(t),
                         $sformatf("en pulsed low for %0.0f ns after cal_done", pulse_width_ns(t)));
            finish_calibration($sformatf("rerun after a %0.0f ns en pulse", pulse_width_ns(t)));
            check_same_code("rerun after en pulsed low");
            drop_enable("en dropped after the rerun");
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
