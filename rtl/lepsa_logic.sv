// Logic of the LEPSA receiver slice
module lepsa_logic (
    // Slice
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [7:0]  word_d,
    input  logic [7:0]  word_e,
    input  logic        pcmp_up,
    input  logic        rcal_up,
    input  logic        taucal_up,
    output logic [14:0] boost_therm,
    output logic [3:0]  term_trim,
    output logic [3:0]  lpf_trim,
    output logic [31:0] pi_i_cell,
    output logic [31:0] pi_q_cell,
    output logic        pcmp_az,
    output logic        pcmp_strobe,
    output logic [6:0]  pcmp_ratio,
    output logic        cal_az,
    output logic        cal_strobe,
    output logic        tau_charge,

    // Parallel data
    output logic        clk1g,
    output logic [15:0] rx_word,
    output logic        ready,

    // Register port
    input  logic        cfg_clk,
    input  logic [4:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    input  logic        cfg_write,
    input  logic        cfg_read,
    output logic [15:0] cfg_rdata,
    output logic        cfg_busy
);

    logic        tick;
    logic [6:0]  ticks;
    logic        lane_rst_n, cfg_rst_n;
    logic [1:0]  lane_reset_stages, cfg_reset_stages;
    logic [15:0] data, early_pairs, late_pairs;

    logic [4:0]  control;
    logic [6:0]  ratio;
    logic [7:0]  window, autozero, cal_settle;
    logic [3:0]  forced_boost, forced_term, forced_lpf, kp, ki;
    logic [5:0]  forced_pi;
    logic [15:0] bias_wait, timeout_cal, timeout_adapt, timeout_lock, timeout_check;

    logic [3:0]  state;
    logic [4:0]  timeouts;
    logic        start_term, start_lpf, cal_abort, prbs_clear;
    logic        sequencer_boost_run, sequencer_boost_adapt, sequencer_cdr_enable;
    logic        boost_run, boost_enable, cdr_enable;
    logic        prbs_pass;
    logic        cal_busy, term_range, lpf_range;
    logic [3:0]  term_code, lpf_code, boost_code;
    logic        boost_low, boost_high, boost_settled;
    logic [5:0]  pi_code;
    logic signed [9:0] frequency;
    logic        cdr_locked;
    logic        prbs_locked, prbs_word_errors;
    logic [31:0] error_count, word_count;
    logic [15:0] status;

    // Resets, asserted at once and released on the clock of their side
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n)
            lane_reset_stages <= 2'b00;
        else
            lane_reset_stages <= {lane_reset_stages[0], 1'b1};
    end
    assign lane_rst_n = lane_reset_stages[1];

    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n)
            cfg_reset_stages <= 2'b00;
        else
            cfg_reset_stages <= {cfg_reset_stages[0], 1'b1};
    end
    assign cfg_rst_n = cfg_reset_stages[1];

    // clk1g is a divided clock for the parallel port; inside, the 1 GHz logic runs on clk2g with
    // tick asserted on the cycles where clk1g rises, so the flow sees one clock. Each module gets
    // its own copy of tick, from a flip-flop of its own, to keep the fanout of each copy small.
    always_ff @(posedge clk2g or negedge lane_rst_n) begin
        if (!lane_rst_n) begin
            clk1g <= 1'b0;
            ticks <= '1;
        end else begin
            clk1g <= !clk1g;
            ticks <= ~ticks;
        end
    end
    assign tick = ticks[0];

    // Parallel word, changed while clk1g falls
    always_ff @(posedge clk2g or negedge lane_rst_n) begin
        if (!lane_rst_n)
            rx_word <= 16'd0;
        else if (!tick)
            rx_word <= data;
    end

    gearbox u_gearbox (
        .clk2g(clk2g), .tick(ticks[1]), .word_d(word_d), .word_e(word_e),
        .data(data), .early_pairs(early_pairs), .late_pairs(late_pairs));

    prbs7_check u_prbs (
        .clk2g(clk2g), .rst_n(lane_rst_n), .tick(ticks[2]), .data(data), .clear(prbs_clear),
        .locked(prbs_locked), .word_errors(prbs_word_errors), .error_count(error_count),
        .word_count(word_count));

    cdr_filter u_cdr (
        .clk2g(clk2g), .rst_n(lane_rst_n), .tick(ticks[3]), .early_pairs(early_pairs),
        .late_pairs(late_pairs), .enable(cdr_enable), .force_code(control[1]), .forced_code(forced_pi), .kp(kp), .ki(ki),
        .code(pi_code), .pi_i_cell(pi_i_cell), .pi_q_cell(pi_q_cell), .frequency(frequency),
        .locked(cdr_locked));

    boost_adapt u_boost (
        .clk2g(clk2g), .rst_n(lane_rst_n), .tick(ticks[4]), .run(boost_run), .adapt(boost_enable),
        .force_code(control[0]), .forced_code(forced_boost), .ratio(ratio), .window(window),
        .autozero(autozero), .pcmp_up(pcmp_up), .pcmp_az(pcmp_az), .pcmp_strobe(pcmp_strobe),
        .pcmp_ratio(pcmp_ratio), .code(boost_code), .boost_therm(boost_therm),
        .pinned_low(boost_low), .pinned_high(boost_high), .settled(boost_settled));

    calib u_calib (
        .clk2g(clk2g), .rst_n(lane_rst_n), .tick(ticks[5]), .start_term(start_term), .start_lpf(start_lpf),
        .abort(cal_abort), .settle(cal_settle), .rcal_up(rcal_up), .taucal_up(taucal_up),
        .term_code(term_code), .lpf_code(lpf_code), .cal_az(cal_az), .cal_strobe(cal_strobe),
        .tau_charge(tau_charge), .busy(cal_busy), .term_range(term_range), .lpf_range(lpf_range));

    sequencer u_sequencer (
        .clk2g(clk2g), .rst_n(lane_rst_n), .tick(ticks[6]), .test_mode(control[4]),
        .bias_wait(bias_wait),
        .timeout_cal(timeout_cal), .timeout_adapt(timeout_adapt), .timeout_lock(timeout_lock),
        .timeout_check(timeout_check), .cal_busy(cal_busy), .boost_settled(boost_settled),
        .cdr_locked(cdr_locked), .prbs_locked(prbs_locked), .prbs_word_errors(prbs_word_errors),
        .state(state), .start_term(start_term), .start_lpf(start_lpf), .cal_abort(cal_abort),
        .boost_run(sequencer_boost_run), .boost_adapt(sequencer_boost_adapt),
        .cdr_enable(sequencer_cdr_enable),
        .prbs_clear(prbs_clear), .prbs_pass(prbs_pass), .ready(ready), .timeouts(timeouts));

    // Loop enables, registered once more because they are decoded from the sequencer's state
    always_ff @(posedge clk2g or negedge lane_rst_n) begin
        if (!lane_rst_n) begin
            boost_run <= 1'b0;
            boost_enable <= 1'b0;
            cdr_enable <= 1'b0;
        end else begin
            boost_run <= sequencer_boost_run;
            boost_enable <= sequencer_boost_adapt;
            cdr_enable <= sequencer_cdr_enable;
        end
    end

    // Trims, forced codes apply at once since both wires are static binary words
    always_ff @(posedge clk2g or negedge lane_rst_n) begin
        if (!lane_rst_n) begin
            term_trim <= 4'd8;
            lpf_trim <= 4'd8;
        end else begin
            term_trim <= control[2] ? forced_term : term_code;
            lpf_trim <= control[3] ? forced_lpf : lpf_code;
        end
    end

    assign status = {3'd0, prbs_pass, boost_settled, lpf_range, term_range, boost_high, boost_low,
                     prbs_locked, cdr_locked, ready, state};

    regs u_regs (
        .cfg_clk(cfg_clk), .cfg_rst_n(cfg_rst_n), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata),
        .cfg_write(cfg_write), .cfg_read(cfg_read), .cfg_rdata(cfg_rdata), .cfg_busy(cfg_busy),
        .clk2g(clk2g), .rst_n(lane_rst_n), .tick(tick),
        .control(control), .ratio(ratio), .window(window), .autozero(autozero),
        .cal_settle(cal_settle), .forced_boost(forced_boost), .forced_pi(forced_pi),
        .forced_term(forced_term), .forced_lpf(forced_lpf), .kp(kp), .ki(ki),
        .bias_wait(bias_wait), .timeout_cal(timeout_cal), .timeout_adapt(timeout_adapt),
        .timeout_lock(timeout_lock), .timeout_check(timeout_check),
        .status(status), .timeouts(timeouts), .boost_code(boost_code), .pi_code(pi_code),
        .term_code(term_code), .lpf_code(lpf_code), .error_count(error_count),
        .word_count(word_count), .frequency(frequency));

endmodule
