// Next step, accumulator, integrator, codes and interpolator wires of the CDR filter for an early,
// a late and no vote.
// The accumulator is kept relative to the code, with the integrator already added. A sum at most
// 2 codes from the code steps the code by one towards it and keeps the rest, which is then at most
// one code from the new code; a sum further off steps the code and restarts the accumulator at the
// new code. A forced code is reached one step a tick by the forced step worked out with the code
// before, and a filter that is not running holds its code. The step needs only the accumulator's upper bits and the proportional term, and the
// integrator is added for the next tick alongside, so the step is known early.
module cdr_sums (
    input  logic        running,
    input  logic        forcing,
    input  logic signed [13:0] accumulator,
    input  logic signed [9:0]  frequency,
    input  logic signed [1:0]  forced_step,
    input  logic [5:0]  code,
    input  logic [5:0]  code_up,
    input  logic [5:0]  code_down,
    input  logic [3:0]  kp,
    input  logic [3:0]  ki,
    output logic [15:0] settled_up,
    output logic [15:0] settled_hold,
    output logic [15:0] settled_down,
    output logic signed [9:0] frequency_up,
    output logic signed [9:0] frequency_down,
    output logic [17:0] codes_up,
    output logic [17:0] codes_hold,
    output logic [17:0] codes_down,
    output logic [31:0] wires_up,
    output logic [31:0] wires_hold,
    output logic [31:0] wires_down
);

    logic [13:0] frequency_wide;
    logic [10:0] common;
    logic [13:6] kp_up, kp_down;
    logic        filtering;
    logic signed [1:0] held_step;
    logic [31:0] wires_now, wires_above, wires_below;

    // The code and its neighbours after a step, {code, code up, code down}
    function automatic logic [17:0] stepped(input logic [1:0] outcome, input logic [5:0] now,
                                            input logic [5:0] above, input logic [5:0] below);
        if (outcome[1])
            return {above, above + 6'd1, now};
        else if (outcome[0])
            return {below, now, below - 6'd1};
        else
            return {now, above, below};
    endfunction

    // I wires after a step
    function automatic logic [31:0] wired(input logic [1:0] outcome, input logic [31:0] now,
                                          input logic [31:0] above, input logic [31:0] below);
        return outcome[1] ? above : outcome[0] ? below : now;
    endfunction

    // Wires with one cell moved to a phase, in Gray code
    function automatic logic [31:0] moved(input logic [31:0] wires, input logic [3:0] index,
                                          input logic [1:0] phase);
        logic [31:0] result;
        result = wires;
        for (int k = 0; k < 16; k++) begin
            if (4'(k) == index) begin
                result[2 * k] = phase[0] ^ phase[1];
                result[2 * k + 1] = phase[1];
            end
        end
        return result;
    endfunction

    function automatic logic signed [9:0] saturated(input logic signed [10:0] sum);
        if (sum > 11'sd511)
            return 10'sd511;
        else if (sum < -11'sd511)
            return -10'sd511;
        else
            return sum[9:0];
    endfunction

    // Step up in bit 15, step down in bit 14 and the next accumulator in bits 13:0, for one
    // proportional term, which has no bits below bit 6
    function automatic logic [15:0] settled(input logic [13:6] term);
        logic [13:10] sum;
        logic [5:0]  upper;
        logic [3:0]  base;
        logic [3:0]  wholes [3];
        logic signed [3:0] whole;
        logic signed [1:0] step;
        logic near;
        sum = 4'((accumulator[13:6] + term) >> 4);
        whole = sum;
        if (!filtering)
            step = held_step;
        else
            step = whole == 4'sd0 ? 2'sd0 : whole < 4'sd0 ? -2'sd1 : 2'sd1;
        near = filtering && whole >= -4'sd2 && whole <= 4'sd2;

        // The next accumulator's integer part for each carry out of its fraction bits
        upper = {1'b0, common[10:6]} + {2'd0, term[9:6]};
        base = accumulator[13:10] + frequency_wide[13:10] + term[13:10] - 4'(step);
        for (int c = 0; c < 3; c++)
            wholes[c] = base + 4'(c);
        return {step == 2'sd1, step == -2'sd1,
                near ? {wholes[upper[5:4]], upper[3:0], common[5:0]} : frequency_wide};
    endfunction

    // Every input is read here, and not only inside settled, so that every simulator re-evaluates
    // the block when one changes.
    always_comb begin
        filtering = running && !forcing;
        frequency_wide = 14'(frequency);
        common = {1'b0, accumulator[9:0]} + {1'b0, frequency_wide[9:0]};
        kp_up = {4'd0, kp};
        kp_down = -kp_up;
        held_step = forcing ? forced_step : 2'sd0;

        settled_up = settled(kp_up);
        settled_hold = settled(8'd0);
        settled_down = settled(kp_down);
        frequency_up = saturated(11'(frequency) + $signed({7'd0, ki}));
        frequency_down = saturated(11'(frequency) - $signed({7'd0, ki}));

        codes_up = stepped(settled_up[15:14], code, code_up, code_down);
        codes_hold = stepped(settled_hold[15:14], code, code_up, code_down);
        codes_down = stepped(settled_down[15:14], code, code_up, code_down);

        // One step up moves cell m of code 16q + m to phase q + 1, and one step down moves cell m
        // of the code below back to its phase q, so the neighbours' wires need no decoder of
        // their own.
        wires_now = pi_wires::pi_cells(code);
        wires_above = moved(wires_now, code[3:0], code[5:4] + 2'd1);
        wires_below = moved(wires_now, code_down[3:0], code_down[5:4]);
        wires_up = wired(settled_up[15:14], wires_now, wires_above, wires_below);
        wires_hold = wired(settled_hold[15:14], wires_now, wires_above, wires_below);
        wires_down = wired(settled_down[15:14], wires_now, wires_above, wires_below);
    end

endmodule
