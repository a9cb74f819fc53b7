// Sum of two words, for counters that load on the tick. A narrower b is zero-extended here, so
// that the kept module gets no constant bits through its ports.
module adder #(
    parameter int WIDTH = 8,
    parameter int B_WIDTH = WIDTH
) (
    input  logic [WIDTH-1:0]   a,
    input  logic [B_WIDTH-1:0] b,
    output logic [WIDTH-1:0]   sum
);

    assign sum = a + WIDTH'(b);

endmodule
