// ARONA trim search reset test
`timescale 1ns/1ps

module arona_sar_reset_tb;

    localparam real PERIOD_NS      = 100.0;
    localparam real COMPARE_NS     = 5.0;
    localparam int  TARGET         = 21;
    localparam int  UNKNOWN_CYCLES = 4;
    localparam int  HOLD_CYCLES    = 20;
    localparam int  TIMEOUT_CYCLES = 60;

    logic       clk = 1'b0;
    logic       en  = 1'bx;
    logic       cmp = 1'bx;
    logic [4:0] code;
    logic       cal_done;
    logic       az;
    logic       test;
    logic       latch;

    int unknown_outputs = 0;
    bit checking        = 1'b0;

    arona_sar dut (.*);

    always #(PERIOD_NS / 2.0) clk = !clk;

    // Model the comparator
    always @(posedge latch) cmp <= #(COMPARE_NS) (code <= 5'(TARGET));
    always @(negedge latch) cmp = 1'bx;

    // Count unknown outputs at every clock edge and output change
    // Reduce with XOR because Icarus 13 gives $isunknown of a concatenation as 1.
    always @(clk or code or cal_done or az or test or latch) begin
        if (checking && (^{code, cal_done, az, test, latch}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %0t: unknown output, code %b cal_done %b az %b test %b latch %b",
                     $time, code, cal_done, az, test, latch);
        end
    end

    initial begin
        int cycles;

        $timeformat(-9, 0, " ns", 0);

        // Power up with en and cmp unknown
        $display("powering up with en unknown for %0d cycles", UNKNOWN_CYCLES);
        repeat (UNKNOWN_CYCLES) @(posedge clk);

        // Hold en low for two cycles
        #20 en = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        checking = 1'b1;
        $display("checking outputs from %0t", $time);

        // Calibrate once
        #29 en = 1'b1;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end

        // Count a calibration that never finishes as an unresolved cal_done
        if (cal_done !== 1'b1) begin
            unknown_outputs++;
            $display("FAIL: cal_done did not rise within %0d cycles", TIMEOUT_CYCLES);
        end else begin
            $display("calibrated to code %0d after %0d cycles", code, cycles);
        end

        repeat (HOLD_CYCLES) @(posedge clk);
        #1;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
