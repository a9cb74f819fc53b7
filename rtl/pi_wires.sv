// Phase-select wires of one interpolator for a 6-bit code.
// Code 16q + m puts cells 0 to m-1 on phase q+1 and the rest on phase q, with the phases I, Q, Ib
// and Qb in Gray code 00, 01, 11, 10. Bit 2k is the low and bit 2k+1 the high Gray bit of cell k.
package pi_wires;

    function automatic logic [31:0] pi_cells(input logic [5:0] code);
        logic [1:0] quadrant, phase;
        logic [31:0] wires;
        wires = 32'd0;
        quadrant = code[5:4];
        for (int k = 0; k < 16; k++) begin
            phase = (4'(k) < code[3:0]) ? quadrant + 2'd1 : quadrant;
            wires[2 * k] = phase[0] ^ phase[1];
            wires[2 * k + 1] = phase[1];
        end
        return wires;
    endfunction

    // Wires of the same code on the other interpolator, whose phases are one quadrant on: each
    // cell's Gray pair {high, low} becomes {low, !high}
    function automatic logic [31:0] quadrature(input logic [31:0] wires);
        logic [31:0] moved;
        for (int k = 0; k < 16; k++) begin
            moved[2 * k] = !wires[2 * k + 1];
            moved[2 * k + 1] = wires[2 * k];
        end
        return moved;
    endfunction

endpackage
