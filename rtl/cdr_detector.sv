// Vote of the CDR's phase detector: early or late by the larger count of marked bit pairs
module cdr_detector (
    input  logic [15:0] early_pairs,
    input  logic [15:0] late_pairs,
    output logic        early,
    output logic        late
);

    logic [4:0] early_count, late_count;

    // Ones in a word, summed in a tree. prbs7_check keeps its own copy, because the same function
    // taken from a package hung the Icarus reset test.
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

    always_comb begin
        early_count = popcount16(early_pairs);
        late_count = popcount16(late_pairs);
        early = early_count > late_count;
        late = late_count > early_count;
    end

endmodule
