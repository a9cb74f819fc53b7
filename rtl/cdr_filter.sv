// Second-order bang-bang CDR filter for the I and Q interpolator codes.
// An Alexander detector on the 16 bit pairs of a word, marked by the gearbox and counted by
// cdr_detector, gives one early, late or no vote a tick.
// The vote moves a phase accumulator by Kp/16 code and an integrator by Ki/1024 code a tick, and
// the integrator is added to the accumulator every tick to follow a frequency offset. The code
// steps at most once a tick towards the accumulator, so one select wire changes per step.
// The vote is registered on the tick, and the code, the accumulator and the wires half a tick
// later, on the clk2g edge between ticks. The I wires of the code and of its two neighbours are
// worked out from registers, so the vote and the step only pick one of them, and the Q wires
// follow from the I wires.
module cdr_filter (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        tick,
    input  logic [15:0] early_pairs,
    input  logic [15:0] late_pairs,
    input  logic        enable,
    input  logic        force_code,
    input  logic [5:0]  forced_code,
    input  logic [3:0]  kp,
    input  logic [3:0]  ki,
    output logic [5:0]  code,
    output logic [31:0] pi_i_cell,
    output logic [31:0] pi_q_cell,
    output logic signed [9:0] frequency,
    output logic        locked
);

    localparam int LOCK_WINDOW = 256;
    localparam int LOCK_IMBALANCE = 64;
    localparam int LOCK_ACTIVITY = 128;
    localparam int LOCK_WINDOWS = 2;

    logic        early, late;
    logic signed [1:0] vote;

    logic        running, forcing;
    logic signed [1:0] forced_step, forced_step_next;
    logic [3:0]  kp_step, ki_step;
    logic        vote_up, vote_down, vote_none;

    // The accumulator is kept relative to the code, 4 integer and 10 fraction bits, with the
    // integrator added for the next tick.
    logic signed [13:0] accumulator;
    logic [15:0] settled_up, settled_hold, settled_down;
    logic [13:0] settled;
    logic [5:0]  code_up, code_down;
    logic [17:0] codes_up, codes_hold, codes_down, codes;
    logic [31:0] wires_up, wires_hold, wires_down, wires;
    logic        step_up, step_down;
    logic signed [9:0] frequency_up, frequency_down;

    logic [7:0]  window_count, window_count_next;
    logic signed [9:0] vote_sum, vote_sum_next;
    logic [8:0]  activity, activity_next;
    logic [1:0]  balanced_windows;

    cdr_detector u_detector (
        .early_pairs(early_pairs), .late_pairs(late_pairs), .early(early), .late(late));

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            vote <= 2'sd0;
            vote_up <= 1'b0;
            vote_down <= 1'b0;
            vote_none <= 1'b1;
        end else if (tick) begin
            vote <= early ? 2'sd1 : late ? -2'sd1 : 2'sd0;
            vote_up <= early;
            vote_down <= late;
            vote_none <= !early && !late;
        end
    end

    // Loop filter. cdr_sums works out every outcome of the next vote from the registers, wires
    // included, so the vote only picks one of them, half a tick after it is registered. Synthesis
    // must keep cdr_sums as a module, because flattened it merges the vote into the adders and the
    // wire multiplexers behind it.
    cdr_sums u_sums (
        .running(running), .forcing(forcing), .accumulator(accumulator), .frequency(frequency),
        .forced_step(forced_step), .kp(kp_step), .ki(ki_step), .settled_up(settled_up),
        .settled_hold(settled_hold), .settled_down(settled_down), .frequency_up(frequency_up),
        .frequency_down(frequency_down), .code(code), .code_up(code_up), .code_down(code_down),
        .codes_up(codes_up), .codes_hold(codes_hold), .codes_down(codes_down),
        .wires_up(wires_up), .wires_hold(wires_hold), .wires_down(wires_down));

    assign settled = ({14{vote_up}} & settled_up[13:0]) | ({14{vote_down}} & settled_down[13:0])
                   | ({14{vote_none}} & settled_hold[13:0]);

    // The code and its neighbours are registers of their own, so that a step only picks a register
    // and never becomes the carry into an incrementer.
    assign codes = ({18{vote_up}} & codes_up) | ({18{vote_down}} & codes_down)
                 | ({18{vote_none}} & codes_hold);

    assign wires = ({32{vote_up}} & wires_up) | ({32{vote_down}} & wires_down)
                 | ({32{vote_none}} & wires_hold);

    // Step towards a forced code from the code after this step, for the next one. It is worked out
    // for each of the three codes the step can leave, so that it never waits for the step.
    function automatic logic signed [1:0] toward(input logic [5:0] target, input logic [5:0] from);
        logic [5:0] ahead;
        ahead = target - from;
        return ahead == 6'd0 ? 2'sd0 : ahead[5] ? -2'sd1 : 2'sd1;
    endfunction

    assign step_up = (vote_up && settled_up[15]) || (vote_down && settled_down[15])
                  || (vote_none && settled_hold[15]);
    assign step_down = (vote_up && settled_up[14]) || (vote_down && settled_down[14])
                    || (vote_none && settled_hold[14]);
    assign forced_step_next = step_up ? toward(forced_code, code_up)
                            : step_down ? toward(forced_code, code_down) : toward(forced_code, code);

    // Between ticks. Settings are taken here too, so that the sums see only these registers.
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            forcing <= 1'b0;
            forced_step <= 2'sd0;
            kp_step <= 4'd0;
            ki_step <= 4'd0;
            code <= 6'd0;
            code_up <= 6'd1;
            code_down <= 6'd63;
            accumulator <= 14'sd0;
            frequency <= 10'sd0;
            pi_i_cell <= pi_wires::pi_cells(6'd0);
            pi_q_cell <= pi_wires::quadrature(pi_wires::pi_cells(6'd0));
        end else if (!tick) begin
            running <= enable;
            forcing <= force_code;
            forced_step <= forced_step_next;
            kp_step <= kp;
            ki_step <= ki;

            accumulator <= settled;
            {code, code_up, code_down} <= codes;
            pi_i_cell <= wires;
            pi_q_cell <= pi_wires::quadrature(wires);
            if (running && !forcing)
                frequency <= vote_up ? frequency_up : vote_down ? frequency_down : frequency;
        end
    end

    // Lock: votes balanced and transitions present in two windows in a row. The counters add in
    // modules of their own, so that synthesis cannot turn the tick into their carry.
    constant_adder #(.WIDTH(8), .VALUE(8'd1)) u_window_count (.a(window_count), .sum(window_count_next));
    adder #(.WIDTH(10)) u_vote_sum (.a(vote_sum), .b(10'(vote)), .sum(vote_sum_next));
    adder #(.WIDTH(9), .B_WIDTH(1)) u_activity (.a(activity), .b(vote != 2'sd0), .sum(activity_next));

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= 8'd0;
            vote_sum <= 10'sd0;
            activity <= 9'd0;
            balanced_windows <= 2'd0;
            locked <= 1'b0;
        end else if (tick) begin
            if (!running || forcing) begin
                window_count <= 8'd0;
                vote_sum <= 10'sd0;
                activity <= 9'd0;
                balanced_windows <= 2'd0;
                locked <= 1'b0;
            end else if (window_count == 8'(LOCK_WINDOW - 1)) begin
                window_count <= 8'd0;
                vote_sum <= 10'sd0;
                activity <= 9'd0;
                if ((vote_sum <= 10'(LOCK_IMBALANCE) && vote_sum >= -10'(LOCK_IMBALANCE)) && activity >= 9'(LOCK_ACTIVITY)) begin
                    if (balanced_windows != 2'(LOCK_WINDOWS))
                        balanced_windows <= balanced_windows + 2'd1;
                    locked <= balanced_windows >= 2'(LOCK_WINDOWS - 1);
                end else begin
                    balanced_windows <= 2'd0;
                    locked <= 1'b0;
                end
            end else begin
                window_count <= window_count_next;
                vote_sum <= vote_sum_next;
                activity <= activity_next;
            end
        end
    end

endmodule
