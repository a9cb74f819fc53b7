// Successive approximation of term_trim and lpf_trim, MSB first.
// Each trial sets the next bit, holds the shared comparator in auto-zero for the settle time,
// gives the taucal replica one clk1g period of charge, and strobes for 4 ticks. The decision is
// read on the last strobe tick, and a bit whose comparator asks for no higher code is cleared.
// An abort from the sequencer's time-out ends a calibration at once and keeps its last trial code.
module calib (
    input  logic       clk2g,
    input  logic       rst_n,
    input  logic       tick,
    input  logic       start_term,
    input  logic       start_lpf,
    input  logic       abort,
    input  logic [7:0] settle,
    input  logic       rcal_up,
    input  logic       taucal_up,
    output logic [3:0] term_code,
    output logic [3:0] lpf_code,
    output logic       cal_az,
    output logic       cal_strobe,
    output logic       tau_charge,
    output logic       busy,
    output logic       term_range,
    output logic       lpf_range
);

    localparam logic [2:0] STROBE_TICKS = 3'd4;

    typedef enum logic [1:0] {IDLE, AUTOZERO, CHARGE, STROBE} step_t;

    step_t      step;
    logic       taucal;
    logic [1:0] bit_index;
    logic [7:0] count, count_less_one, settle_count;
    logic       up;
    logic [3:0] trial, decided;

    // A synthesis that merges the tick into this subtraction makes a long one-cycle path.
    constant_adder #(.WIDTH(8), .VALUE(8'hFF)) u_count_less_one (.a(count), .sum(count_less_one));

    // The settle time loads between ticks, like the settings it comes from, so a trial takes it
    // from a register.
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n)
            settle_count <= 8'd0;
        else if (!tick)
            settle_count <= settle == 8'd0 ? 8'd0 : settle - 8'd1;
    end

    assign up = taucal ? taucal_up : rcal_up;
    assign trial = taucal ? lpf_code : term_code;

    always_comb begin
        decided = trial;
        if (!up)
            decided[bit_index] = 1'b0;
        if (bit_index != 2'd0)
            decided[bit_index - 2'd1] = 1'b1;
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            taucal <= 1'b0;
            bit_index <= 2'd3;
            count <= 8'd0;
            term_code <= 4'd8;
            lpf_code <= 4'd8;
            cal_az <= 1'b0;
            cal_strobe <= 1'b0;
            tau_charge <= 1'b0;
            busy <= 1'b0;
            term_range <= 1'b0;
            lpf_range <= 1'b0;
        end else if (tick) begin
            // The sequencer aborts and starts the next calibration on the same tick.
            if ((step == IDLE || abort) && (start_term || start_lpf)) begin
                step <= AUTOZERO;
                taucal <= start_lpf;
                bit_index <= 2'd3;
                count <= settle_count;
                cal_az <= 1'b1;
                cal_strobe <= 1'b0;
                tau_charge <= 1'b0;
                busy <= 1'b1;
                if (start_lpf)
                    lpf_code <= 4'd8;
                else
                    term_code <= 4'd8;
            end else if (abort) begin
                step <= IDLE;
                cal_az <= 1'b0;
                cal_strobe <= 1'b0;
                tau_charge <= 1'b0;
                busy <= 1'b0;
            end else begin
                case (step)
                    IDLE: ;
                    AUTOZERO: begin
                        if (count == 8'd0) begin
                            step <= CHARGE;
                            cal_az <= 1'b0;
                            tau_charge <= taucal;
                        end else begin
                            count <= count_less_one;
                        end
                    end
                    CHARGE: begin
                        step <= STROBE;
                        tau_charge <= 1'b0;
                        cal_strobe <= 1'b1;
                        count <= {5'd0, STROBE_TICKS - 3'd1};
                    end
                    default: begin
                        if (count == 8'd0) begin
                            cal_strobe <= 1'b0;
                            if (taucal)
                                lpf_code <= decided;
                            else
                                term_code <= decided;
                            if (bit_index == 2'd0) begin
                                step <= IDLE;
                                busy <= 1'b0;
                                if (taucal)
                                    lpf_range <= (trial == 4'd15 && up) || (trial == 4'd1 && !up);
                                else
                                    term_range <= (trial == 4'd15 && up) || (trial == 4'd1 && !up);
                            end else begin
                                step <= AUTOZERO;
                                bit_index <= bit_index - 2'd1;
                                count <= settle_count;
                                cal_az <= 1'b1;
                            end
                        end else begin
                            count <= count_less_one;
                        end
                    end
                endcase
            end
        end
    end

endmodule
