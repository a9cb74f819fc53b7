// Sum of a word and a constant, for counters that load on the tick
module constant_adder #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] VALUE = 1
) (
    input  logic [WIDTH-1:0] a,
    output logic [WIDTH-1:0] sum
);

    assign sum = a + VALUE;

endmodule
