// Self-seeding PRBS7 (x^7 + x^6 + 1) checker on 16 bits a tick.
// Unlocked, every bit is predicted from the received bits 6 and 7 before it, and four clean words
// in a row seed the local generator from the last 7 received bits. The generator then runs on its
// own, so one wrong bit counts as one error. A word with more than 4 errors drops the lock, but the
// counters keep comparing with the generator until the next seed, so a dead link reads as errors.
// A word's error count is registered before it is added, so the error counter runs one tick behind
// the word counter.
module prbs7_check (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        tick,
    input  logic [15:0] data,
    input  logic        clear,
    output logic        locked,
    output logic        word_errors,
    output logic [31:0] error_count,
    output logic [31:0] word_count
);

    localparam int CLEAN_WORDS = 4;
    localparam int DROP_ERRORS = 4;
    // Any nonzero seed will do, so the counters see a full PRBS7 before the first lock too.
    localparam logic [6:0] RESET_SEED = 7'h7F;

    logic [6:0]  received_tail, expected_tail;
    logic [2:0]  clean_words;
    logic [22:0] received;
    logic [15:0] expected;
    logic [15:0] self_errors, lock_errors;
    logic [4:0]  lock_error_count, word_error_count;

    function automatic logic [15:0] generated(input logic [6:0] tail);
        logic [22:0] bits;
        bits = {16'd0, tail};
        for (int i = 7; i < 23; i++)
            bits[i] = bits[i - 6] ^ bits[i - 7];
        return bits[22:7];
    endfunction

    // Ones in a word, summed in a tree
    function automatic logic [4:0] popcount16(input logic [15:0] bits);
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] octets [2];
        for (int i = 0; i < 8; i++)
            pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
        for (int i = 0; i < 4; i++)
            quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
        for (int i = 0; i < 2; i++)
            octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
        return {1'b0, octets[0]} + {1'b0, octets[1]};
    endfunction

    // Prediction from received and generated bits
    always_comb begin
        received = {data, received_tail};
        expected = generated(expected_tail);
        for (int i = 0; i < 16; i++)
            self_errors[i] = data[i] ^ received[i + 1] ^ received[i];
        lock_errors = data ^ expected;
        lock_error_count = popcount16(lock_errors);
    end

    // The received bits are only compared while unlocked, where a wrong tail costs a clean word.
    always_ff @(posedge clk2g) begin
        if (tick)
            received_tail <= data[15:9];
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            expected_tail <= RESET_SEED;
            clean_words <= 3'd0;
            locked <= 1'b0;
            word_errors <= 1'b0;
            word_error_count <= 5'd0;
        end else if (tick) begin
            expected_tail <= expected[15:9];
            word_errors <= 1'b0;

            if (!locked) begin
                // An all-zero history satisfies the recurrence too, so it never counts as clean.
                if (self_errors == 16'd0 && received_tail != 7'd0) begin
                    if (clean_words == 3'(CLEAN_WORDS - 1)) begin
                        locked <= 1'b1;
                        expected_tail <= data[15:9];
                        clean_words <= 3'd0;
                    end else begin
                        clean_words <= clean_words + 3'd1;
                    end
                end else begin
                    clean_words <= 3'd0;
                end
            end else begin
                word_errors <= lock_errors != 16'd0;
                if (lock_error_count > 5'(DROP_ERRORS))
                    locked <= 1'b0;
            end

            word_error_count <= clear ? 5'd0 : lock_error_count;
        end
    end

    // Counters, saturating
    saturating_counter u_errors (
        .clk2g(clk2g), .rst_n(rst_n), .tick(tick), .clear(clear), .increment(word_error_count),
        .count(error_count));

    saturating_counter #(.STEP(5'd1)) u_words (
        .clk2g(clk2g), .rst_n(rst_n), .tick(tick), .clear(clear), .increment(5'd0),
        .count(word_count));

endmodule
