// Two-flop synchroniser
module sync_bit (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic [1:0] stages;

    // The model of a first flop that resolves one cycle late is for testbenches only.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stages <= 2'b00;
        end else begin
`ifdef LEPSA_SYNC_MODEL
            if (in != stages[0] && $urandom_range(1, 0) == 1)
                stages <= {stages[0], stages[0]};
            else
                stages <= {stages[0], in};
`else
            stages <= {stages[0], in};
`endif
        end
    end

    assign out = stages[1];

endmodule
