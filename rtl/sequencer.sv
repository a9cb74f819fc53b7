// Bring-up sequencer, stepped on ticks.
// After the bias wait we calibrate the termination and the filters, adapt the boost with the
// interpolator code held, let the CDR lock with the boost loop still running, and check PRBS7
// before raising ready. A state that times out raises its flag and moves on, except the PRBS
// check, which ends in FAIL with the loops still running. The error counters run in READY and FAIL.
module sequencer (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        tick,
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
    logic [15:0] elapsed;
    logic        started;
    logic [9:0]  clean_words;
    logic [15:0] limit;
    logic        expired;

    always_comb begin
        case (state)
            S_BIAS: limit = bias_wait;
            S_CAL_TERM, S_CAL_LPF: limit = timeout_cal;
            S_ADAPT: limit = timeout_adapt;
            S_LOCK: limit = timeout_lock;
            S_CHECK: limit = timeout_check;
            default: limit = 16'hFFFF;
        endcase
        expired = elapsed >= limit;
    end

    assign boost_run = state >= S_ADAPT;
    assign boost_adapt = state >= S_ADAPT;
    assign cdr_enable = state >= S_LOCK;

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_RESET;
            prescale <= 4'd0;
            elapsed <= 16'd0;
            started <= 1'b0;
            clean_words <= 10'd0;
            start_term <= 1'b0;
            start_lpf <= 1'b0;
            cal_abort <= 1'b0;
            prbs_clear <= 1'b1;
            ready <= 1'b0;
            timeouts <= 5'd0;
        end else if (tick) begin
            start_term <= 1'b0;
            start_lpf <= 1'b0;
            cal_abort <= 1'b0;
            prescale <= prescale + 4'd1;
            if (prescale == 4'd15 && elapsed != 16'hFFFF)
                elapsed <= elapsed + 16'd1;

            case (state)
                S_RESET: begin
                    state <= S_BIAS;
                    elapsed <= 16'd0;
                    prescale <= 4'd0;
                end
                S_BIAS: begin
                    if (expired) begin
                        state <= S_CAL_TERM;
                        elapsed <= 16'd0;
                        prescale <= 4'd0;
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
                    end
                end
                S_ADAPT: begin
                    if (boost_settled || expired) begin
                        timeouts[T_ADAPT] <= !boost_settled;
                        state <= S_LOCK;
                        elapsed <= 16'd0;
                        prescale <= 4'd0;
                    end
                end
                S_LOCK: begin
                    if (cdr_locked || expired) begin
                        timeouts[T_LOCK] <= !cdr_locked;
                        state <= S_CHECK;
                        clean_words <= 10'd0;
                        elapsed <= 16'd0;
                        prescale <= 4'd0;
                    end
                end
                S_CHECK: begin
                    if (!prbs_locked || prbs_word_errors)
                        clean_words <= 10'd0;
                    else if (clean_words != CHECK_WORDS)
                        clean_words <= clean_words + 10'd1;

                    if (clean_words == CHECK_WORDS) begin
                        state <= S_READY;
                        ready <= 1'b1;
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
