// Register block between cfg_clk and the lane's clk2g.
// A write lands in a cfg-side shadow and raises a load strobe, and the lane copies the whole
// shadow between ticks, where no code steps. A read toggles a request, and the lane snapshots
// every code and counter on one clk2g edge before it toggles the acknowledge. cfg_busy covers
// both handshakes, and an access while busy is ignored.
module regs (
    input  logic        cfg_clk,
    input  logic        cfg_rst_n,
    input  logic [4:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    input  logic        cfg_write,
    input  logic        cfg_read,
    output logic [15:0] cfg_rdata,
    output logic        cfg_busy,

    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        tick,

    // Applied settings
    output logic [4:0]  control,
    output logic [6:0]  ratio,
    output logic [7:0]  window,
    output logic [7:0]  autozero,
    output logic [7:0]  cal_settle,
    output logic [3:0]  forced_boost,
    output logic [5:0]  forced_pi,
    output logic [3:0]  forced_term,
    output logic [3:0]  forced_lpf,
    output logic [3:0]  kp,
    output logic [3:0]  ki,
    output logic [15:0] bias_wait,
    output logic [15:0] timeout_cal,
    output logic [15:0] timeout_adapt,
    output logic [15:0] timeout_lock,
    output logic [15:0] timeout_check,

    // Lane state for snapshots
    input  logic [15:0] status,
    input  logic [4:0]  timeouts,
    input  logic [3:0]  boost_code,
    input  logic [5:0]  pi_code,
    input  logic [3:0]  term_code,
    input  logic [3:0]  lpf_code,
    input  logic [31:0] error_count,
    input  logic [31:0] word_count,
    input  logic [9:0]  frequency
);

    // Address map
    localparam logic [4:0] A_CONTROL = 5'h00;
    localparam logic [4:0] A_RATIO = 5'h01;
    localparam logic [4:0] A_WINDOW = 5'h02;
    localparam logic [4:0] A_AUTOZERO = 5'h03;
    localparam logic [4:0] A_CAL_SETTLE = 5'h04;
    localparam logic [4:0] A_FORCE_BOOST = 5'h05;
    localparam logic [4:0] A_FORCE_PI = 5'h06;
    localparam logic [4:0] A_FORCE_TRIM = 5'h07;
    localparam logic [4:0] A_GAINS = 5'h08;
    localparam logic [4:0] A_BIAS_WAIT = 5'h09;
    localparam logic [4:0] A_TIMEOUT_CAL = 5'h0A;
    localparam logic [4:0] A_TIMEOUT_ADAPT = 5'h0B;
    localparam logic [4:0] A_TIMEOUT_LOCK = 5'h0C;
    localparam logic [4:0] A_TIMEOUT_CHECK = 5'h0D;
    localparam logic [4:0] A_STATUS = 5'h10;
    localparam logic [4:0] A_TIMEOUTS = 5'h11;
    localparam logic [4:0] A_LOOP_CODES = 5'h12;
    localparam logic [4:0] A_TRIM_CODES = 5'h13;
    localparam logic [4:0] A_ERRORS_LOW = 5'h14;
    localparam logic [4:0] A_ERRORS_HIGH = 5'h15;
    localparam logic [4:0] A_WORDS_LOW = 5'h16;
    localparam logic [4:0] A_WORDS_HIGH = 5'h17;
    localparam logic [4:0] A_FREQUENCY = 5'h18;

    // Settings are kept in one vector so that a load copies them together.
    localparam int SETTINGS = 5 + 7 + 8 + 8 + 8 + 4 + 6 + 4 + 4 + 4 + 4 + 5 * 16;
    localparam logic [SETTINGS-1:0] DEFAULTS = {
        5'd0, 7'd68, 8'd127, 8'd16, 8'd32, 4'd8, 6'd0, 4'd8, 4'd8, 4'd10, 4'd4,
        16'd16, 16'd32, 16'd500, 16'd250, 16'd250};

    logic [SETTINGS-1:0] shadow, applied;
    logic [4:0]  read_addr;
    logic        load_request, load_ack, load_request_lane, load_ack_cfg, load_now;
    logic        read_request, read_ack, read_request_lane, read_ack_cfg;
    logic        read_pending, write_pending;
    logic        read_seen;
    logic [15:0] snap_status;
    logic [4:0]  snap_timeouts;
    logic [3:0]  snap_boost, snap_term, snap_lpf;
    logic [5:0]  snap_pi;
    logic [31:0] snap_errors, snap_words;
    logic [15:0] snap_errors_low, snap_errors_high, snap_words_low, snap_words_high;
    logic [9:0]  snap_frequency;
    logic [15:0] applied_word;

    assign {control, ratio, window, autozero, cal_settle, forced_boost, forced_pi, forced_term,
            forced_lpf, kp, ki, bias_wait, timeout_cal, timeout_adapt, timeout_lock,
            timeout_check} = applied;

    // Field of a settings vector by address
    function automatic logic [15:0] field(input logic [SETTINGS-1:0] settings, input logic [4:0] addr);
        logic [4:0] f_control;
        logic [3:0] f_forced_boost, f_forced_term, f_forced_lpf, f_kp, f_ki;
        logic [6:0] f_ratio;
        logic [7:0] f_window, f_autozero, f_cal_settle;
        logic [5:0] f_forced_pi;
        logic [15:0] f_bias_wait, f_timeout_cal, f_timeout_adapt, f_timeout_lock, f_timeout_check;
        {f_control, f_ratio, f_window, f_autozero, f_cal_settle, f_forced_boost, f_forced_pi,
         f_forced_term, f_forced_lpf, f_kp, f_ki, f_bias_wait, f_timeout_cal, f_timeout_adapt,
         f_timeout_lock, f_timeout_check} = settings;
        case (addr)
            A_CONTROL: return {11'd0, f_control};
            A_RATIO: return {9'd0, f_ratio};
            A_WINDOW: return {8'd0, f_window};
            A_AUTOZERO: return {8'd0, f_autozero};
            A_CAL_SETTLE: return {8'd0, f_cal_settle};
            A_FORCE_BOOST: return {12'd0, f_forced_boost};
            A_FORCE_PI: return {10'd0, f_forced_pi};
            A_FORCE_TRIM: return {8'd0, f_forced_lpf, f_forced_term};
            A_GAINS: return {8'd0, f_ki, f_kp};
            A_BIAS_WAIT: return f_bias_wait;
            A_TIMEOUT_CAL: return f_timeout_cal;
            A_TIMEOUT_ADAPT: return f_timeout_adapt;
            A_TIMEOUT_LOCK: return f_timeout_lock;
            A_TIMEOUT_CHECK: return f_timeout_check;
            default: return 16'd0;
        endcase
    endfunction

    // Settings vector with one field replaced
    function automatic logic [SETTINGS-1:0] written(input logic [SETTINGS-1:0] settings,
                                                    input logic [4:0] addr, input logic [15:0] value);
        logic [4:0] f_control;
        logic [3:0] f_forced_boost, f_forced_term, f_forced_lpf, f_kp, f_ki;
        logic [6:0] f_ratio;
        logic [7:0] f_window, f_autozero, f_cal_settle;
        logic [5:0] f_forced_pi;
        logic [15:0] f_bias_wait, f_timeout_cal, f_timeout_adapt, f_timeout_lock, f_timeout_check;
        {f_control, f_ratio, f_window, f_autozero, f_cal_settle, f_forced_boost, f_forced_pi,
         f_forced_term, f_forced_lpf, f_kp, f_ki, f_bias_wait, f_timeout_cal, f_timeout_adapt,
         f_timeout_lock, f_timeout_check} = settings;
        case (addr)
            A_CONTROL: f_control = value[4:0];
            A_RATIO: f_ratio = value[6:0];
            A_WINDOW: f_window = value[7:0];
            A_AUTOZERO: f_autozero = value[7:0];
            A_CAL_SETTLE: f_cal_settle = value[7:0];
            A_FORCE_BOOST: f_forced_boost = value[3:0];
            A_FORCE_PI: f_forced_pi = value[5:0];
            A_FORCE_TRIM: {f_forced_lpf, f_forced_term} = value[7:0];
            A_GAINS: {f_ki, f_kp} = value[7:0];
            A_BIAS_WAIT: f_bias_wait = value;
            A_TIMEOUT_CAL: f_timeout_cal = value;
            A_TIMEOUT_ADAPT: f_timeout_adapt = value;
            A_TIMEOUT_LOCK: f_timeout_lock = value;
            A_TIMEOUT_CHECK: f_timeout_check = value;
            default: ;
        endcase
        return {f_control, f_ratio, f_window, f_autozero, f_cal_settle, f_forced_boost, f_forced_pi,
                f_forced_term, f_forced_lpf, f_kp, f_ki, f_bias_wait, f_timeout_cal, f_timeout_adapt,
                f_timeout_lock, f_timeout_check};
    endfunction

    // cfg side
    sync_bit load_ack_sync (.clk(cfg_clk), .rst_n(cfg_rst_n), .in(load_ack), .out(load_ack_cfg));
    sync_bit read_ack_sync (.clk(cfg_clk), .rst_n(cfg_rst_n), .in(read_ack), .out(read_ack_cfg));

    // Busy until the cfg side leaves reset, so the host can poll it before the first access
    assign cfg_busy = !cfg_rst_n || write_pending || read_pending;

    always_ff @(posedge cfg_clk or negedge cfg_rst_n) begin
        if (!cfg_rst_n) begin
            shadow <= DEFAULTS;
            load_request <= 1'b0;
            read_request <= 1'b0;
            write_pending <= 1'b0;
            read_pending <= 1'b0;
            read_addr <= 5'd0;
            cfg_rdata <= 16'd0;
        end else begin
            if (!cfg_busy && cfg_write) begin
                shadow <= written(shadow, cfg_addr, cfg_wdata);
                load_request <= 1'b1;
                write_pending <= 1'b1;
            end else if (!cfg_busy && cfg_read) begin
                // The high half of a counter comes from the snapshot that its low half took.
                if (cfg_addr == A_ERRORS_HIGH || cfg_addr == A_WORDS_HIGH) begin
                    cfg_rdata <= snapshot_field(cfg_addr);
                end else begin
                    read_addr <= cfg_addr;
                    read_request <= !read_request;
                    read_pending <= 1'b1;
                end
            end

            if (write_pending && load_request && load_ack_cfg)
                load_request <= 1'b0;
            if (write_pending && !load_request && !load_ack_cfg)
                write_pending <= 1'b0;

            if (read_pending && read_ack_cfg == read_request) begin
                read_pending <= 1'b0;
                cfg_rdata <= read_addr[4] ? snapshot_field(read_addr) : applied_word;
            end
        end
    end

    // Read-back of settings from the applied copy, which only changes while a write is pending
    assign applied_word = field(applied, read_addr);

    function automatic logic [15:0] snapshot_field(input logic [4:0] addr);
        case (addr)
            A_STATUS: return snap_status;
            A_TIMEOUTS: return {11'd0, snap_timeouts};
            A_LOOP_CODES: return {2'd0, snap_pi, 4'd0, snap_boost};
            A_TRIM_CODES: return {8'd0, snap_lpf, snap_term};
            A_ERRORS_LOW: return snap_errors[15:0];
            A_ERRORS_HIGH: return snap_errors[31:16];
            A_WORDS_LOW: return snap_words[15:0];
            A_WORDS_HIGH: return snap_words[31:16];
            A_FREQUENCY: return {{6{snap_frequency[9]}}, snap_frequency};
            default: return 16'd0;
        endcase
    endfunction

    // Lane side
    sync_bit load_request_sync (.clk(clk2g), .rst_n(rst_n), .in(load_request), .out(load_request_lane));
    sync_bit read_request_sync (.clk(clk2g), .rst_n(rst_n), .in(read_request), .out(read_request_lane));

    assign snap_errors = {snap_errors_high, snap_errors_low};
    assign snap_words = {snap_words_high, snap_words_low};

    // Snapshots, read only after the acknowledge of their request. The counters' high halves keep
    // a reset, because a read of a high half is answered at once from whatever they hold.
    always_ff @(posedge clk2g) begin
        if (read_request_lane != read_seen) begin
            snap_status <= status;
            snap_timeouts <= timeouts;
            snap_boost <= boost_code;
            snap_pi <= pi_code;
            snap_term <= term_code;
            snap_lpf <= lpf_code;
            snap_errors_low <= error_count[15:0];
            snap_words_low <= word_count[15:0];
            snap_frequency <= frequency;
        end
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            applied <= DEFAULTS;
            load_now <= 1'b0;
            load_ack <= 1'b0;
            read_ack <= 1'b0;
            read_seen <= 1'b0;
            snap_errors_high <= 16'd0;
            snap_words_high <= 16'd0;
        end else begin
            // Codes step only on ticks, so a load between ticks never meets a step. The load is
            // decided on the tick before, so that the enable of the whole vector is a flip-flop.
            load_now <= load_request_lane && !load_ack && !load_now && tick;
            if (load_now) begin
                applied <= shadow;
                load_ack <= 1'b1;
            end else if (!load_request_lane && load_ack) begin
                load_ack <= 1'b0;
            end

            read_seen <= read_request_lane;
            if (read_request_lane != read_seen) begin
                snap_errors_high <= error_count[31:16];
                snap_words_high <= word_count[31:16];
                read_ack <= read_request_lane;
            end
        end
    end

endmodule
