// 8:16 gearbox for the data words, oldest bit in bit 0.
// With each pair it marks the bit pairs that the CDR's phase detector counts: pair k is data bits
// k - 1 and k with edge bit k - 1 between them, the first taking the last bits of the pair before.
// A transition whose edge bit equals the data bit before it is early, any other transition late.
module gearbox (
    input  logic        clk2g,
    input  logic        rst_n,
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
    // falling edge.
    always_ff @(negedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            data_fall <= 8'h00;
            edge_fall <= 8'h00;
        end else begin
            data_fall <= word_d;
            edge_fall <= word_e;
        end
    end

    // Back on the rising edge, with nothing but a flip-flop on the half-cycle path
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            data_rise <= 8'h00;
            edge_rise <= 8'h00;
        end else begin
            data_rise <= data_fall;
            edge_rise <= edge_fall;
        end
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

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            data_first <= 8'h00;
            edge_first <= 8'h00;
            data <= 16'h0000;
            last_edge <= 1'b0;
            early_pairs <= 16'h0000;
            late_pairs <= 16'h0000;
        end else if (tick) begin
            data <= {data_rise, data_first};
            last_edge <= edge_rise[7];
            early_pairs <= early_next;
            late_pairs <= late_next;
        end else begin
            data_first <= data_rise;
            edge_first <= edge_rise;
        end
    end

endmodule
