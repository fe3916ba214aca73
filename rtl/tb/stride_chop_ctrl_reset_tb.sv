// ============================================================================
// stride_chop_ctrl_reset_tb.sv   unknown outputs after reset at random times
// ============================================================================

`timescale 1ns / 1ps

module stride_chop_ctrl_reset_tb;

    localparam realtime PERIOD     = 30517.578ns;
    localparam int      ASSERTIONS = 400;
    localparam int      SHOWN      = 20;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic ovld  = 1'bx;
    wire  chop;
    wire  settle;

    int seed     = 7031;
    int checks   = 0;
    int failures = 0;
    bit armed    = 1'b0;

    stride_chop_ctrl dut (.clk(clk), .rst_n(rst_n), .ovld(ovld), .chop(chop), .settle(settle));

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------
    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %t: %s", $realtime, message);
        else if (failures == SHOWN + 1)
            $display("FAIL further failures are counted but not shown");
    endtask

    task automatic check_known(input string when);
        checks++;
        if ((^{chop, settle}) === 1'bx)
            fail($sformatf("chop = %b, settle = %b %s", chop, settle, when));
    endtask

    // every output change once a reset has been asserted
    always @(chop or settle)
        if (armed) check_known("on an output change");

    // and eight samples a period
    always begin
        #(PERIOD / 8);
        if (armed) check_known("at a sample");
    end

    // ------------------------------------------------------------------------
    // random times
    // ------------------------------------------------------------------------
    // One time in four is aligned with a clock edge, the rest fall anywhere
    function automatic realtime random_delay(input int periods);
        int unsigned choice = $unsigned($random(seed)) % 4;
        int unsigned steps  = $unsigned($random(seed)) % (periods * 1000 + 1);
        return choice == 0 ? 0.0 : PERIOD * steps / 1000.0;
    endfunction

    task automatic wait_random(input int periods);
        int unsigned choice = $unsigned($random(seed)) % 4;
        if (choice == 0) @(posedge clk);
        else if (choice == 1) @(negedge clk);
        #(random_delay(periods));
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);
        void'($value$plusargs("seed=%d", seed));

        // outputs may be unknown until the first reset, with ovld unknown too
        wait_random(3);
        repeat (ASSERTIONS) begin
            rst_n = 1'b0;
            armed = 1'b1;
            #1;
            checks++;
            if (chop !== 1'b0 || settle !== 1'b1)
                fail($sformatf("chop = %b, settle = %b under reset", chop, settle));
            if (ovld === 1'bx)
                ovld = 1'b0;

            // short pulses and pulses over several edges
            if ($unsigned($random(seed)) % 3 == 0) #(1 + $unsigned($random(seed)) % 50);
            else wait_random(3);
            rst_n = 1'b1;

            // overload moves at random times while the counter runs
            repeat ($unsigned($random(seed)) % 4) begin
                wait_random(2);
                ovld = $random(seed);
            end
            if ($unsigned($random(seed)) % 10 == 0) begin
                ovld = 1'b0;
                repeat (300) @(posedge clk);
            end
            wait_random(5);
        end
        #(PERIOD);

        $display("stride_chop_ctrl_reset_tb: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
