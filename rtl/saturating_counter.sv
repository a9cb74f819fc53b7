// 32-bit saturating counter in two halves, stepped on ticks.
// A carry out of the low half moves the high half to a copy of itself plus one that is kept
// ready, so no carry runs through all 32 bits in one tick and a read never sees the halves apart.
// The next values come from counter_sums, which synthesis must keep as a module, so that the tick
// stays a multiplexer in front of the flip-flops and never becomes the carry into an adder.
// A nonzero STEP is added instead of increment. It reaches counter_sums as a parameter, since a
// constant on a kept module's port costs a tie cell for each bit.
module saturating_counter #(
    parameter logic [4:0] STEP = 5'd0
) (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        tick,
    input  logic        clear,
    input  logic [4:0]  increment,
    output logic [31:0] count
);

    logic [15:0] low, high, high_plus_one;
    logic [15:0] low_next, high_next, high_plus_one_next;

    counter_sums #(.STEP(STEP)) u_sums (
        .clear(clear), .increment(increment), .low(low), .high(high), .high_plus_one(high_plus_one),
        .low_next(low_next), .high_next(high_next), .high_plus_one_next(high_plus_one_next));

    assign count = {high, low};

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            low <= 16'd0;
            high <= 16'd0;
            high_plus_one <= 16'd1;
        end else if (tick) begin
            low <= low_next;
            high <= high_next;
            high_plus_one <= high_plus_one_next;
        end
    end

endmodule
