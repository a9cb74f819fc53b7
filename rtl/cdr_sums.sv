// Next step, accumulator and integrator of the CDR filter for an early, a late and no vote.
// The accumulator is kept relative to the code. A sum at most 2 codes from the code steps the code
// by one towards it and keeps the rest, which is then at most one code from the new code; a sum
// further off steps the code and restarts the accumulator at the new code. A forced code is
// reached one step a tick, and a filter that is not running holds its code. The sums' integer
// parts are worked out for every carry out of the fraction bits, which then picks one.
module cdr_sums (
    input  logic        running,
    input  logic        forcing,
    input  logic signed [13:0] offset,
    input  logic signed [9:0]  frequency,
    input  logic [5:0]  code,
    input  logic [5:0]  forced,
    input  logic [3:0]  kp,
    input  logic [3:0]  ki,
    output logic [15:0] settled_up,
    output logic [15:0] settled_hold,
    output logic [15:0] settled_down,
    output logic signed [9:0] frequency_up,
    output logic signed [9:0] frequency_down
);

    logic [13:0] frequency_wide;
    logic [13:6] kp_up, kp_down;
    logic [10:0] common;
    logic [5:0]  forced_ahead;
    logic signed [1:0] forced_step;

    function automatic logic signed [9:0] saturated(input logic signed [10:0] sum);
        if (sum > 11'sd511)
            return 10'sd511;
        else if (sum < -11'sd511)
            return -10'sd511;
        else
            return sum[9:0];
    endfunction

    // Step up in bit 15, step down in bit 14 and the accumulator after the step in bits 13:0, for the
    // sum of the offset, the integrator and one proportional term, which has no bits below bit 6
    function automatic logic [15:0] settled(input logic [13:6] term);
        logic [5:0]  upper;
        logic [9:0]  fraction;
        logic [3:0]  base;
        logic signed [3:0] whole [3];
        logic signed [1:0] steps [3];
        logic [3:0]  rests [3];
        logic [2:0]  near;
        logic [1:0]  carry;
        logic signed [1:0] step;
        upper = {1'b0, common[10:6]} + {2'd0, term[9:6]};
        fraction = {upper[3:0], common[5:0]};
        base = offset[13:10] + frequency_wide[13:10] + term[13:10];
        carry = upper[5:4];
        for (int c = 0; c < 3; c++) begin
            whole[c] = base + 4'(c);
            steps[c] = whole[c] == 4'sd0 ? 2'sd0 : whole[c] < 4'sd0 ? -2'sd1 : 2'sd1;
            near[c] = whole[c] >= -4'sd2 && whole[c] <= 4'sd2;
            rests[c] = whole[c] - 4'(steps[c]);
        end
        if (forcing)
            step = forced_step;
        else if (running)
            step = steps[carry];
        else
            step = 2'sd0;
        return {step == 2'sd1, step == -2'sd1,
                running && !forcing && near[carry] ? {rests[carry], fraction} : 14'd0};
    endfunction

    always_comb begin
        frequency_wide = 14'(frequency);
        common = {1'b0, offset[9:0]} + {1'b0, frequency_wide[9:0]};
        kp_up = {4'd0, kp};
        kp_down = -kp_up;
        forced_ahead = forced - code;
        forced_step = forced_ahead == 6'd0 ? 2'sd0 : forced_ahead[5] ? -2'sd1 : 2'sd1;

        settled_up = settled(kp_up);
        settled_hold = settled(8'd0);
        settled_down = settled(kp_down);
        frequency_up = saturated(11'(frequency) + $signed({7'd0, ki}));
        frequency_down = saturated(11'(frequency) - $signed({7'd0, ki}));
    end

endmodule
