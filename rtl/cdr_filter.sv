// Second-order bang-bang CDR filter for the I and Q interpolator codes.
// An Alexander detector on the 16 bit pairs of a word gives one early, late or no vote a tick.
// The vote moves a phase accumulator by Kp/16 code and an integrator by Ki/1024 code a tick, and
// the integrator is added to the accumulator every tick to follow a frequency offset. The code
// steps at most once a tick towards the accumulator, so one select wire changes per step.
module cdr_filter (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        tick,
    input  logic [15:0] data,
    input  logic [15:0] edges,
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

    import pi_wires::pi_cells;

    localparam int LOCK_WINDOW = 256;
    localparam int LOCK_IMBALANCE = 64;
    localparam int LOCK_ACTIVITY = 128;
    localparam int LOCK_WINDOWS = 2;

    logic        last_data, last_edge;
    logic [16:0] data_ext;
    logic [15:0] edge_ext;
    logic [4:0]  early_count, late_count;
    logic signed [1:0] vote;

    logic [15:0] phase;
    logic signed [10:0] frequency_sum;
    logic signed [9:0]  frequency_next;
    logic [15:0] phase_next;
    logic [5:0]  target, code_next;
    logic [5:0]  difference;

    logic [7:0]  window_count;
    logic signed [9:0] vote_sum;
    logic [8:0]  activity;
    logic [1:0]  balanced_windows;

    // Phase detector. An edge bit equal to the data bit before it means an early clock, which
    // asks for a later phase (a higher code).
    always_comb begin
        data_ext = {data, last_data};
        edge_ext = {edges[14:0], last_edge};
        early_count = 5'd0;
        late_count = 5'd0;
        for (int k = 0; k < 16; k++) begin
            if (data_ext[k] != data_ext[k + 1]) begin
                if (edge_ext[k] == data_ext[k])
                    early_count = early_count + 5'd1;
                else
                    late_count = late_count + 5'd1;
            end
        end
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            last_data <= 1'b0;
            last_edge <= 1'b0;
            vote <= 2'sd0;
        end else if (tick) begin
            last_data <= data[15];
            last_edge <= edges[15];
            if (early_count > late_count)
                vote <= 2'sd1;
            else if (late_count > early_count)
                vote <= -2'sd1;
            else
                vote <= 2'sd0;
        end
    end

    // Loop filter
    always_comb begin
        frequency_sum = 11'(frequency) + 11'(vote) * $signed({7'd0, ki});
        if (frequency_sum > 11'sd511)
            frequency_next = 10'sd511;
        else if (frequency_sum < -11'sd511)
            frequency_next = -10'sd511;
        else
            frequency_next = frequency_sum[9:0];

        phase_next = phase + {{6{frequency[9]}}, frequency}
                   + (vote == 2'sd1 ? {6'd0, kp, 6'd0} : 16'd0)
                   - (vote == -2'sd1 ? {6'd0, kp, 6'd0} : 16'd0);

        target = force_code ? forced_code : phase_next[15:10];
        difference = target - code;
        if (difference == 6'd0)
            code_next = code;
        else if (difference[5])
            code_next = code - 6'd1;
        else
            code_next = code + 6'd1;
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 16'd0;
            frequency <= 10'sd0;
            code <= 6'd0;
            pi_i_cell <= pi_cells(6'd0);
            pi_q_cell <= pi_cells(6'd16);
        end else if (tick) begin
            if (force_code || enable) begin
                code <= code_next;
                pi_i_cell <= pi_cells(code_next);
                pi_q_cell <= pi_cells(code_next + 6'd16);
            end

            // The accumulator never runs more than one code ahead of the code that follows it.
            if (enable && !force_code) begin
                frequency <= frequency_next;
                if (phase_next[15:10] == code_next || phase_next[15:10] == code_next + 6'd1
                        || phase_next[15:10] == code_next - 6'd1)
                    phase <= phase_next;
                else
                    phase <= {code_next, 10'd0};
            end else begin
                phase <= {code_next, 10'd0};
            end
        end
    end

    // Lock: votes balanced and transitions present in two windows in a row
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= 8'd0;
            vote_sum <= 10'sd0;
            activity <= 9'd0;
            balanced_windows <= 2'd0;
            locked <= 1'b0;
        end else if (tick) begin
            if (!enable || force_code) begin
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
                window_count <= window_count + 8'd1;
                vote_sum <= vote_sum + 10'(vote);
                activity <= activity + {8'd0, vote != 2'sd0};
            end
        end
    end

endmodule
