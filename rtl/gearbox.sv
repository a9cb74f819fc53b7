// 8:16 gearbox for the data words, oldest bit in bit 0.
// With each pair it marks the bit pairs that the CDR's phase detector counts: pair k is data bits
// k - 1 and k with edge bit k - 1 between them, the first taking the last bits of the pair before.
// A transition whose edge bit equals the data bit before it is early, any other transition late.
module gearbox (
    input  logic        clk2g,
    input  logic        tick,
    input  logic [7:0]  word_d,
    input  logic [7:0]  word_e,
    output logic [15:0] data,
    output logic [15:0] early_pairs,
    output logic [15:0] late_pairs
);

    logic [7:0]  data_fall, edge_fall, data_rise, edge_rise;
    logic [16:0] data_ext;
    logic [15:0] edge_ext;
    logic [7:0]  data_first, edge_first;
    logic [15:0] early_next, late_next;
    logic        last_edge;

    // The deserialisers change their words shortly after clk2g rises, so we take them on the
    // falling edge. The gearbox holds only data and has no reset, since the words flush it within
    // four clk2g cycles, while the reset holds rx_word for longer.
    always_ff @(negedge clk2g) begin
        data_fall <= word_d;
        edge_fall <= word_e;
    end

    // Back on the rising edge, with nothing but a flip-flop on the half-cycle path. The first
    // half of a pair loads on every edge, since only the tick edge after it reads it, and so it
    // also loads while the reset holds the tick high.
    always_ff @(posedge clk2g) begin
        data_rise <= data_fall;
        edge_rise <= edge_fall;
        data_first <= data_rise;
        edge_first <= edge_rise;
    end

    // Pair on the tick, with the detector's marks
    always_comb begin
        data_ext = {data_rise, data_first, data[15]};
        edge_ext = {edge_rise[6:0], edge_first, last_edge};
        for (int k = 0; k < 16; k++) begin
            early_next[k] = data_ext[k] != data_ext[k + 1] && edge_ext[k] == data_ext[k];
            late_next[k] = data_ext[k] != data_ext[k + 1] && edge_ext[k] != data_ext[k];
        end
    end

    always_ff @(posedge clk2g) begin
        if (tick) begin
            data <= {data_rise, data_first};
            last_edge <= edge_rise[7];
            early_pairs <= early_next;
            late_pairs <= late_next;
        end
    end

endmodule
