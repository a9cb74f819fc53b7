// Bring-up sequencer, stepped on ticks.
// After the bias wait we calibrate the termination and the filters, adapt the boost with the
// interpolator code held, and let the CDR lock with the boost loop still running. In mission mode
// ready rises once the boost has settled and the CDR has locked. In the PRBS7 test mode the lane
// must also pass a check of 512 clean PRBS7 words first. A state that times out raises its flag
// and moves on, except the last one, which ends in FAIL with the loops still running. The error
// counters run in READY and FAIL.
module sequencer (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        tick,
    input  logic        test_mode,
    input  logic [15:0] bias_wait,
    input  logic [15:0] timeout_cal,
    input  logic [15:0] timeout_adapt,
    input  logic [15:0] timeout_lock,
    input  logic [15:0] timeout_check,
    input  logic        cal_busy,
    input  logic        boost_settled,
    input  logic        cdr_locked,
    input  logic        prbs_locked,
    input  logic        prbs_word_errors,
    output logic [3:0]  state,
    output logic        start_term,
    output logic        start_lpf,
    output logic        cal_abort,
    output logic        boost_run,
    output logic        boost_adapt,
    output logic        cdr_enable,
    output logic        prbs_clear,
    output logic        prbs_pass,
    output logic        ready,
    output logic [4:0]  timeouts
);

    localparam logic [3:0] S_RESET = 4'd0;
    localparam logic [3:0] S_BIAS = 4'd1;
    localparam logic [3:0] S_CAL_TERM = 4'd2;
    localparam logic [3:0] S_CAL_LPF = 4'd3;
    localparam logic [3:0] S_ADAPT = 4'd4;
    localparam logic [3:0] S_LOCK = 4'd5;
    localparam logic [3:0] S_CHECK = 4'd6;
    localparam logic [3:0] S_READY = 4'd7;
    localparam logic [3:0] S_FAIL = 4'd8;

    localparam int T_CAL_TERM = 0;
    localparam int T_CAL_LPF = 1;
    localparam int T_ADAPT = 2;
    localparam int T_LOCK = 3;
    localparam int T_CHECK = 4;

    // Error-free words that the check needs (8192 bits)
    localparam logic [9:0] CHECK_WORDS = 10'd512;

    logic [3:0]  prescale;
    logic [15:0] elapsed, elapsed_plus_one;
    logic        started;
    logic [9:0]  clean_words, clean_words_next;
    logic [15:0] limit;
    logic [15:0] bias_limit, cal_limit, adapt_limit, lock_limit, check_limit;
    logic        past_limit;
    logic [1:0]  holdoff;
    logic        expired;
    logic        testing, settled, locked, checked, word_errors;

    // The limits are copied on the tick and the comparison is registered, so the comparison seen
    // by the state machine is a tick old. It is ignored for the first tick of a state, which would
    // still see the state before.
    always_comb begin
        case (state)
            S_BIAS: limit = bias_limit;
            S_CAL_TERM, S_CAL_LPF: limit = cal_limit;
            S_ADAPT: limit = adapt_limit;
            S_LOCK: limit = lock_limit;
            S_CHECK: limit = check_limit;
            default: limit = 16'hFFFF;
        endcase
    end

    assign expired = past_limit && holdoff == 2'd0;

    constant_adder #(.WIDTH(10), .VALUE(10'd1)) u_clean_words (.a(clean_words), .sum(clean_words_next));

    assign boost_run = state >= S_ADAPT;
    assign boost_adapt = state >= S_ADAPT;
    assign cdr_enable = state >= S_LOCK;

    // Copies of inputs and limits, the timer's successor and its comparison, loaded on every tick.
    // They have no reset: the state machine reads none of them in S_RESET, and the holdoff hides
    // the comparison on the first tick of S_BIAS, so each has loaded before it counts.
    always_ff @(posedge clk2g) begin
        if (tick) begin
            testing <= test_mode;
            settled <= boost_settled;
            locked <= cdr_locked;
            checked <= prbs_locked;
            word_errors <= prbs_word_errors;

            bias_limit <= bias_wait;
            cal_limit <= timeout_cal;
            adapt_limit <= timeout_adapt;
            lock_limit <= timeout_lock;
            check_limit <= timeout_check;
            past_limit <= elapsed >= limit;

            // elapsed steps once in 16 ticks, so its successor is ready a tick after every change.
            elapsed_plus_one <= elapsed + 16'd1;
        end
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_RESET;
            prescale <= 4'd0;
            elapsed <= 16'd0;
            holdoff <= 2'd1;
            started <= 1'b0;
            clean_words <= 10'd0;
            start_term <= 1'b0;
            start_lpf <= 1'b0;
            cal_abort <= 1'b0;
            prbs_clear <= 1'b1;
            prbs_pass <= 1'b0;
            ready <= 1'b0;
            timeouts <= 5'd0;
        end else if (tick) begin
            if (holdoff != 2'd0)
                holdoff <= holdoff - 2'd1;

            start_term <= 1'b0;
            start_lpf <= 1'b0;
            cal_abort <= 1'b0;
            prescale <= prescale + 4'd1;
            if (prescale == 4'd15 && elapsed != 16'hFFFF)
                elapsed <= elapsed_plus_one;

            case (state)
                S_RESET: begin
                    state <= S_BIAS;
                    elapsed <= 16'd0;
                    prescale <= 4'd0;
                    holdoff <= 2'd1;
                end
                S_BIAS: begin
                    if (expired) begin
                        state <= S_CAL_TERM;
                        elapsed <= 16'd0;
                        prescale <= 4'd0;
                        holdoff <= 2'd1;
                        start_term <= 1'b1;
                        started <= 1'b0;
                    end
                end
                S_CAL_TERM, S_CAL_LPF: begin
                    // The start pulse is one tick, so busy shows from the tick after it.
                    // A calibration still running at its time-out is aborted, because calib
                    // would ignore the next start while busy.
                    started <= 1'b1;
                    if ((started && !cal_busy) || expired) begin
                        if (expired) begin
                            timeouts[state == S_CAL_TERM ? T_CAL_TERM : T_CAL_LPF] <= 1'b1;
                            cal_abort <= 1'b1;
                        end
                        state <= state == S_CAL_TERM ? S_CAL_LPF : S_ADAPT;
                        start_lpf <= state == S_CAL_TERM;
                        started <= 1'b0;
                        elapsed <= 16'd0;
                        prescale <= 4'd0;
                        holdoff <= 2'd1;
                    end
                end
                S_ADAPT: begin
                    if (settled || expired) begin
                        timeouts[T_ADAPT] <= !settled;
                        state <= S_LOCK;
                        elapsed <= 16'd0;
                        prescale <= 4'd0;
                        holdoff <= 2'd1;
                    end
                end
                S_LOCK: begin
                    if (testing) begin
                        if (locked || expired) begin
                            timeouts[T_LOCK] <= !locked;
                            state <= S_CHECK;
                            clean_words <= 10'd0;
                            elapsed <= 16'd0;
                            prescale <= 4'd0;
                            holdoff <= 2'd1;
                        end
                    end else if (locked && settled) begin
                        state <= S_READY;
                        ready <= 1'b1;
                    end else if (expired) begin
                        timeouts[T_LOCK] <= 1'b1;
                        state <= S_FAIL;
                    end
                end
                S_CHECK: begin
                    if (!checked || word_errors)
                        clean_words <= 10'd0;
                    else if (clean_words != CHECK_WORDS)
                        clean_words <= clean_words_next;

                    if (clean_words == CHECK_WORDS) begin
                        state <= S_READY;
                        ready <= 1'b1;
                        prbs_pass <= 1'b1;
                        prbs_clear <= 1'b1;
                    end else if (expired) begin
                        timeouts[T_CHECK] <= 1'b1;
                        state <= S_FAIL;
                    end
                end
                S_READY, S_FAIL: begin
                    prbs_clear <= 1'b0;
                end
                default: begin
                end
            endcase
        end
    end

endmodule
