// CTLE boost adaptation by spectral balancing.
// The power comparator runs back to back: auto-zero, a strobe window, then 1 ns with both low in
// which its StrongARM decides, and we read the latched decision early in the next auto-zero.
// Every 8 decisions the majority steps the boost code by one on the next tick, and a push past
// code 0 or 15 raises a pin flag instead. Two reversals of the step direction, or a tie once the
// loop has stepped, mark it as settled. The thermometer wires follow the code one clk2g cycle later.
module boost_adapt (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        tick,
    input  logic        run,
    input  logic        adapt,
    input  logic        force_code,
    input  logic [3:0]  forced_code,
    input  logic [6:0]  ratio,
    input  logic [7:0]  window,
    input  logic [7:0]  autozero,
    input  logic        pcmp_up,
    output logic        pcmp_az,
    output logic        pcmp_strobe,
    output logic [6:0]  pcmp_ratio,
    output logic [3:0]  code,
    output logic [14:0] boost_therm,
    output logic        pinned_low,
    output logic        pinned_high,
    output logic        settled
);

    localparam logic [3:0] START_CODE = 4'd8;
    localparam logic [7:0] AUTOZERO_MIN = 8'd16;
    localparam int VOTES = 8;
    // powcmp evaluates only while strobe and az are both low (e = NOR of the two), so az waits
    // 2 clk2g cycles after the strobe falls. Its set-reset latch holds the decision through the
    // next auto-zero, where we read it one cycle after az rises.
    localparam logic [7:0] DECIDE_CYCLES = 8'd2;
    localparam int DECISION_DELAY = 3;

    typedef enum logic [1:0] {IDLE, AUTOZERO, STROBE, DECIDE} phase_t;

    phase_t      phase;
    logic [7:0]  count, window_length;
    logic        count_done;
    logic [7:0]  autozero_count;
    logic [DECISION_DELAY-1:0] since_strobe;
    logic        decide;
    logic [2:0]  votes;
    logic [3:0]  ups;
    logic        step_pending, step_up;
    logic        last_up, stepped, tied;
    logic [1:0]  reversals;
    logic        more, fewer;
    logic        last_vote, ups_above, ups_at_half, ups_below, ups_just_below;
    logic        forced_higher, forced_lower;

    function automatic logic [14:0] thermometer(input logic [3:0] value);
        logic [14:0] wires;
        for (int k = 0; k < 15; k++)
            wires[k] = 4'(k) < value;
        return wires;
    endfunction

    // Comparator protocol. count_done is count == 0, kept in a flip-flop of its own, and the
    // auto-zero length is registered from its setting. The lengths have no reset, since run stays
    // low for many cycles after the reset, and the window's length loads in every cycle of IDLE
    // and DECIDE, so it is the window's value as AUTOZERO starts.
    always_ff @(posedge clk2g) begin
        autozero_count <= autozero < AUTOZERO_MIN ? AUTOZERO_MIN - 8'd1 : autozero - 8'd1;
        if (phase == IDLE || phase == DECIDE)
            window_length <= window;
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            count <= 8'd0;
            count_done <= 1'b1;
            pcmp_az <= 1'b0;
            pcmp_strobe <= 1'b0;
            pcmp_ratio <= 7'd68;
            since_strobe <= '0;
        end else begin
            case (phase)
                IDLE: begin
                    pcmp_strobe <= 1'b0;
                    if (run) begin
                        phase <= AUTOZERO;
                        pcmp_az <= 1'b1;
                        count <= autozero_count;
                        count_done <= 1'b0;
                        pcmp_ratio <= ratio;
                    end
                end
                AUTOZERO: begin
                    if (count_done) begin
                        phase <= STROBE;
                        pcmp_az <= 1'b0;
                        pcmp_strobe <= 1'b1;
                        count <= window_length == 8'd0 ? 8'd0 : window_length - 8'd1;
                        count_done <= window_length <= 8'd1;
                    end else begin
                        count <= count - 8'd1;
                        count_done <= count == 8'd1;
                    end
                end
                STROBE: begin
                    if (count_done) begin
                        phase <= DECIDE;
                        pcmp_strobe <= 1'b0;
                        count <= DECIDE_CYCLES - 8'd1;
                        count_done <= DECIDE_CYCLES == 8'd1;
                    end else begin
                        count <= count - 8'd1;
                        count_done <= count == 8'd1;
                    end
                end
                default: begin
                    if (count_done) begin
                        if (run) begin
                            phase <= AUTOZERO;
                            pcmp_az <= 1'b1;
                            count <= autozero_count;
                            count_done <= 1'b0;
                        end else begin
                            phase <= IDLE;
                        end
                    end else begin
                        count <= count - 8'd1;
                        count_done <= count == 8'd1;
                    end
                end
            endcase

            // Decision and the next ratio, once the comparator's output is valid. since_strobe
            // is a shift register, so the decision cycle comes straight from a flip-flop.
            since_strobe <= {since_strobe[DECISION_DELAY-2:0], phase == STROBE && count_done};
            if (decide)
                pcmp_ratio <= ratio;
        end
    end

    // Votes and code steps
    assign decide = since_strobe[DECISION_DELAY-1];
    // The vote count's comparisons are registered, since they change only with a decision, and
    // the decision itself then only picks among them. They follow the reset counts from the first
    // clock in the reset, long before the first decision, and need no reset of their own.
    assign more = ups_above || (ups_at_half && pcmp_up);
    assign fewer = ups_just_below ? !pcmp_up : ups_below;

    always_ff @(posedge clk2g) begin
        last_vote <= votes == 3'(VOTES - 1);
        ups_above <= ups > 4'(VOTES / 2);
        ups_at_half <= ups == 4'(VOTES / 2);
        ups_below <= ups < 4'(VOTES / 2 - 1);
        ups_just_below <= ups == 4'(VOTES / 2 - 1);
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            votes <= 3'd0;
            ups <= 4'd0;
            step_pending <= 1'b0;
            step_up <= 1'b0;
            code <= START_CODE;
            pinned_low <= 1'b0;
            pinned_high <= 1'b0;
            last_up <= 1'b0;
            stepped <= 1'b0;
            tied <= 1'b0;
            reversals <= 2'd0;
        end else begin
            if (decide) begin
                if (last_vote) begin
                    votes <= 3'd0;
                    ups <= 4'd0;
                    if (adapt && !force_code) begin
                        if (more) begin
                            step_pending <= code != 4'd15;
                            step_up <= 1'b1;
                            pinned_high <= code == 4'd15;
                        end else if (fewer) begin
                            step_pending <= code != 4'd0;
                            step_up <= 1'b0;
                            pinned_low <= code == 4'd0;
                        end else if (stepped) begin
                            tied <= 1'b1;
                        end
                    end
                end else begin
                    votes <= votes + 3'd1;
                    ups <= ups + {3'd0, pcmp_up};
                end
            end

            // Steps land on ticks, like the interpolator's, so register loads can fall between them.
            if (tick) begin
                if (force_code) begin
                    step_pending <= 1'b0;
                    if (forced_higher)
                        code <= code + 4'd1;
                    else if (forced_lower)
                        code <= code - 4'd1;
                end else if (step_pending) begin
                    step_pending <= 1'b0;
                    code <= step_up ? code + 4'd1 : code - 4'd1;
                    pinned_low <= 1'b0;
                    pinned_high <= 1'b0;
                    if (stepped && step_up != last_up && reversals != 2'd3)
                        reversals <= reversals + 2'd1;
                    stepped <= 1'b1;
                    last_up <= step_up;
                end
            end

            if (!adapt) begin
                stepped <= 1'b0;
                tied <= 1'b0;
                reversals <= 2'd0;
            end
        end
    end

    assign settled = reversals >= 2'd2 || tied;

    // The comparison with a forced code is registered; the code steps only on ticks, so it is
    // a cycle old at most when the next step uses it. It follows the reset code in the same way.
    always_ff @(posedge clk2g) begin
        forced_higher <= forced_code > code;
        forced_lower <= forced_code < code;
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n)
            boost_therm <= thermometer(START_CODE);
        else
            boost_therm <= thermometer(code);
    end

endmodule
