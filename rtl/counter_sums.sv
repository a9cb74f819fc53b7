// Next values of saturating_counter's halves, adding STEP instead of increment where it is set
module counter_sums #(
    parameter logic [4:0] STEP = 5'd0
) (
    input  logic        clear,
    input  logic [4:0]  increment,
    input  logic [15:0] low,
    input  logic [15:0] high,
    input  logic [15:0] high_plus_one,
    output logic [15:0] low_next,
    output logic [15:0] high_next,
    output logic [15:0] high_plus_one_next
);

    logic [16:0] low_sum;

    always_comb begin
        low_sum = {1'b0, low} + {12'd0, STEP != 5'd0 ? STEP : increment};
        low_next = low_sum[15:0];
        high_next = high;
        high_plus_one_next = high_plus_one;
        if (clear) begin
            low_next = 16'd0;
            high_next = 16'd0;
            high_plus_one_next = 16'd1;
        end else if (low_sum[16] && high == 16'hFFFF) begin
            low_next = 16'hFFFF;
        end else if (low_sum[16]) begin
            high_next = high_plus_one;
            high_plus_one_next = high_plus_one + 16'd1;
        end
    end

endmodule
