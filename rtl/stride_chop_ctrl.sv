// ============================================================================
// stride_chop_ctrl.sv   chopping phase and settle timer
// ============================================================================

// 32 edges are about six time constants of the servo loop in settle mode
module stride_chop_ctrl #(
    parameter int SETTLE_EDGES = 32
) (
    input  logic clk,
    input  logic rst_n,
    input  logic ovld,
    output logic chop,
    output logic settle
);

    localparam int WIDTH = $clog2(SETTLE_EDGES);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(SETTLE_EDGES - 1);

    logic [1:0]       ovld_sync;
    logic [WIDTH-1:0] count;

    // chopping phase
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) chop <= 1'b0;
        else        chop <= ~chop;

    // overload synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ovld_sync <= 2'b00;
        else        ovld_sync <= {ovld_sync[0], ovld};

    // settle timer
    // settle is a register of its own, reset high, so that it leaves the
    // flop's inverted output with no gate behind it. The count stops once
    // settle is low.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count  <= '0;
            settle <= 1'b1;
        end else if (ovld_sync[1]) begin
            count  <= '0;
            settle <= 1'b1;
        end else if (settle) begin
            count  <= count + 1'b1;
            settle <= (count != LAST);
        end

endmodule
