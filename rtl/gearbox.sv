// 8:16 gearbox for the data and edge words, oldest bit in bit 0
module gearbox (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        tick,
    input  logic [7:0]  word_d,
    input  logic [7:0]  word_e,
    output logic [15:0] data,
    output logic [15:0] edges
);

    logic [7:0] data_fall, edge_fall;
    logic [7:0] data_first, edge_first;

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

    // Pair on the tick, the newer word straight from the falling-edge register (a half-cycle path)
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            data_first <= 8'h00;
            edge_first <= 8'h00;
            data <= 16'h0000;
            edges <= 16'h0000;
        end else if (tick) begin
            data <= {data_fall, data_first};
            edges <= {edge_fall, edge_first};
        end else begin
            data_first <= data_fall;
            edge_first <= edge_fall;
        end
    end

endmodule
