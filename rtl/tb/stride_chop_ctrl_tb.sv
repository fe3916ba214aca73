// ============================================================================
// stride_chop_ctrl_tb.sv   self-checking testbench around a reference model
// ============================================================================

`timescale 1ns / 1ps

module stride_chop_ctrl_tb;

    localparam realtime PERIOD       = 30517.578ns;
    localparam int      SETTLE_EDGES = 32;
    localparam int      RANDOM_STEPS = 4000;
    localparam int      SHOWN        = 20;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic ovld  = 1'b0;
    wire  chop;
    wire  settle;

    int seed     = 20240611;
    int checks   = 0;
    int failures = 0;
    bit armed    = 1'b0;

    stride_chop_ctrl dut (.clk(clk), .rst_n(rst_n), .ovld(ovld), .chop(chop), .settle(settle));

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // reference model
    // ------------------------------------------------------------------------
    // Edges counted since reset or since the synchronised overload was last
    // seen, saturating at the settle count.
    logic       model_chop;
    logic [1:0] model_sync;
    int         model_edges;
    wire        model_settle = model_edges < SETTLE_EDGES;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_chop  <= 1'b0;
            model_sync  <= 2'b00;
            model_edges <= 0;
        end else begin
            model_chop  <= ~model_chop;
            model_sync  <= {model_sync[0], ovld};
            if (model_sync[1])                   model_edges <= 0;
            else if (model_edges < SETTLE_EDGES) model_edges <= model_edges + 1;
        end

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

    task automatic check(input string what, input logic got, input logic expected);
        checks++;
        if (got !== expected)
            fail($sformatf("%s is %b, expected %b", what, got, expected));
    endtask

    task automatic compare(input string when);
        check({"chop ", when}, chop, model_chop);
        check({"settle ", when}, settle, model_settle);
    endtask

    // Outputs are compared in the middle of each half period, away from the
    // edges and from every stimulus change, once the first reset has acted.
    always @(negedge clk) begin
        #(PERIOD / 4);
        if (armed) compare("after a falling edge");
    end

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (armed) compare("after a rising edge");
    end

    // ------------------------------------------------------------------------
    // stimulus tasks
    // ------------------------------------------------------------------------
    // Inputs move only late in the low half of the clock, 0.05 to 0.2 of a
    // period before the rising edge, because a change inside the
    // synchroniser's capture window settles a cycle either way.
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic quiet_point();
        int unsigned offset;
        @(negedge clk);
        offset = $unsigned($random(seed)) % 150;
        #(PERIOD * (0.3 + offset / 1000.0));
    endtask

    task automatic reset(input int low_edges);
        quiet_point();
        rst_n = 1'b0;
        #1;
        check("chop under reset", chop, 1'b0);
        check("settle under reset", settle, 1'b1);
        wait_edges(low_edges);
        quiet_point();
        rst_n = 1'b1;
    endtask

    task automatic set_ovld(input logic level);
        quiet_point();
        ovld = level;
    endtask

    // Rising edges from now until settle falls, at most limit of them
    task automatic edges_to_settle(input int limit, output int edges);
        edges = 0;
        while (settle === 1'b1 && edges < limit) begin
            @(posedge clk);
            #1;
            edges++;
        end
    endtask

    // ------------------------------------------------------------------------
    // directed cases
    // ------------------------------------------------------------------------
    task automatic settle_after_reset();
        int edges;
        reset(3);
        edges_to_settle(2 * SETTLE_EDGES, edges);
        checks++;
        if (edges != SETTLE_EDGES)
            fail($sformatf("settle fell %0d edges after reset, expected %0d", edges, SETTLE_EDGES));
        wait_edges(20);
    endtask

    task automatic settle_after_overload();
        int edges;
        set_ovld(1'b1);
        wait_edges(10);
        set_ovld(1'b0);
        // the release reaches the counter two edges later
        @(posedge clk);
        @(posedge clk);
        #1;
        edges_to_settle(2 * SETTLE_EDGES, edges);
        checks++;
        if (edges != SETTLE_EDGES)
            fail($sformatf("settle fell %0d edges after the overload cleared, expected %0d",
                           edges, SETTLE_EDGES));
        wait_edges(20);
    endtask

    task automatic overload_during_count();
        reset(2);
        wait_edges(100);
        set_ovld(1'b1);
        wait_edges(3);
        set_ovld(1'b0);
        wait_edges(SETTLE_EDGES - 10);
        check("settle still high after a restart", settle, 1'b1);
        wait_edges(20);
        check("settle low after a restarted count", settle, 1'b0);
    endtask

    task automatic short_overload();
        // High over exactly one rising edge, so the synchroniser sees it once
        wait_edges(5);
        @(negedge clk);
        #(PERIOD / 4);
        ovld = 1'b1;
        #(PERIOD);
        ovld = 1'b0;
        wait_edges(3);
        check("settle raised by a one-edge overload", settle, 1'b1);
        wait_edges(SETTLE_EDGES + 5);
    endtask

    // ------------------------------------------------------------------------
    // random sequence
    // ------------------------------------------------------------------------
    task automatic random_sequence(input int steps);
        int unsigned choice;
        repeat (steps) begin
            choice = $unsigned($random(seed)) % 100;
            if (choice < 3)
                reset(1 + $unsigned($random(seed)) % 4);
            else if (choice < 20)
                set_ovld(~ovld);
            else
                wait_edges(1 + $unsigned($random(seed)) % (choice < 90 ? 8 : 300));
        end
        set_ovld(1'b0);
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);
        void'($value$plusargs("seed=%d", seed));
        rst_n = 1'b0;
        ovld  = 1'b0;
        wait_edges(2);
        armed = 1'b1;
        quiet_point();
        rst_n = 1'b1;

        settle_after_reset();
        settle_after_overload();
        overload_during_count();
        short_overload();
        random_sequence(RANDOM_STEPS);
        settle_after_reset();

        $display("stride_chop_ctrl_tb: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
