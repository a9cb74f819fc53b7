// Reset test: every output of lepsa_logic known on every clock after reset
`timescale 1ps / 1ps

module reset_tb;

    localparam int CYCLES = 12000;
    localparam int RESET_CYCLES = 20;
    localparam int OUTPUTS = 16;
    // Reset releases, in ps after a rising edge of clk2g (500 ps period), each followed by an
    // equal share of the run. The synchroniser must hide the phase.
    localparam int RELEASES = 7;
    int release_ps [RELEASES] = '{20, 90, 180, 249, 251, 330, 480};

    logic        clk2g = 1'b0;
    logic        cfg_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  word_d = 8'd0, word_e = 8'd0;
    logic        pcmp_up = 1'b0, rcal_up = 1'b0, taucal_up = 1'b0;
    logic [4:0]  cfg_addr = 5'd0;
    logic [15:0] cfg_wdata = 16'd0;
    logic        cfg_write = 1'b0, cfg_read = 1'b0;

    logic [14:0] boost_therm;
    logic [3:0]  term_trim, lpf_trim;
    logic [31:0] pi_i_cell, pi_q_cell;
    logic        pcmp_az, pcmp_strobe, cal_az, cal_strobe, tau_charge;
    logic [6:0]  pcmp_ratio;
    logic        clk1g, ready, cfg_busy;
    logic [15:0] rx_word, cfg_rdata;

    lepsa_logic dut (.*);

    always #250 clk2g = !clk2g;
    always #5150 cfg_clk = !cfg_clk;

    // Stimulus: PRBS7 data, random edges and decisions, all known
    logic [6:0] prbs = 7'h7F;
    integer seed = 7;
    always @(posedge clk2g) begin
        #50;
        for (int i = 0; i < 8; i++) begin
            word_d[i] = prbs[6] ^ prbs[5];
            prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
        end
        word_e = $random(seed);
        pcmp_up = $random(seed);
        rcal_up = $random(seed);
        taucal_up = $random(seed);
    end

    // Unknown outputs, each counted once
    logic [OUTPUTS-1:0] unknown = '0;
    logic [OUTPUTS-1:0] now_unknown;
    logic checking = 1'b0;
    function automatic string name(input int index);
        case (index)
            0: return "boost_therm";
            1: return "term_trim";
            2: return "lpf_trim";
            3: return "pi_i_cell";
            4: return "pi_q_cell";
            5: return "pcmp_az";
            6: return "pcmp_strobe";
            7: return "pcmp_ratio";
            8: return "cal_az";
            9: return "cal_strobe";
            10: return "tau_charge";
            11: return "clk1g";
            12: return "rx_word";
            13: return "ready";
            14: return "cfg_rdata";
            default: return "cfg_busy";
        endcase
    endfunction

    always_comb begin
        now_unknown[0] = $isunknown(boost_therm);
        now_unknown[1] = $isunknown(term_trim);
        now_unknown[2] = $isunknown(lpf_trim);
        now_unknown[3] = $isunknown(pi_i_cell);
        now_unknown[4] = $isunknown(pi_q_cell);
        now_unknown[5] = $isunknown(pcmp_az);
        now_unknown[6] = $isunknown(pcmp_strobe);
        now_unknown[7] = $isunknown(pcmp_ratio);
        now_unknown[8] = $isunknown(cal_az);
        now_unknown[9] = $isunknown(cal_strobe);
        now_unknown[10] = $isunknown(tau_charge);
        now_unknown[11] = $isunknown(clk1g);
        now_unknown[12] = $isunknown(rx_word);
        now_unknown[13] = $isunknown(ready);
        now_unknown[14] = $isunknown(cfg_rdata);
        now_unknown[15] = $isunknown(cfg_busy);
    end

    task automatic check(input string clock);
        for (int i = 0; i < OUTPUTS; i++) begin
            if (now_unknown[i] && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown %s at %0t ps on %s", name(i), $time, clock);
            end
        end
    endtask

    always @(posedge clk2g) if (checking) check("clk2g rising");
    always @(negedge clk2g) if (checking) check("clk2g falling");
    always @(posedge cfg_clk) if (checking) check("cfg_clk rising");
    always @(negedge cfg_clk) if (checking) check("cfg_clk falling");

    // Register port
    task automatic cfg_access(input logic write, input logic [4:0] addr, input logic [15:0] value);
        @(negedge cfg_clk);
        cfg_addr = addr;
        cfg_wdata = value;
        cfg_write = write;
        cfg_read = !write;
        @(negedge cfg_clk);
        cfg_write = 1'b0;
        cfg_read = 1'b0;
        for (int wait_cycles = 0; wait_cycles < 40 && cfg_busy; wait_cycles++)
            @(negedge cfg_clk);
    endtask

    logic [15:0] ratio_code = 16'hFFFF;
    int ratio_pin = -1;

    initial begin
        #1 rst_n = 1'b0;
        checking = 1'b1;
        for (int release_index = 0; release_index < RELEASES; release_index++) begin
            // Asserted away from any clock edge, released at the chosen phase
            rst_n = 1'b0;
            repeat (RESET_CYCLES) @(posedge clk2g);
            #(release_ps[release_index]) rst_n = 1'b1;
            repeat (200) @(posedge clk2g);
            if (release_index == 0) begin
                cfg_access(1'b0, 5'h01, 16'd0);
                ratio_code = cfg_rdata;
                ratio_pin = pcmp_ratio;
                cfg_access(1'b1, 5'h08, 16'h004A);
            end
            fork
                repeat (CYCLES / RELEASES) @(posedge clk2g);
                forever begin
                    for (int addr = 0; addr < 32; addr++)
                        cfg_access(1'b0, 5'(addr), 16'd0);
                end
            join_any
            disable fork;
            #137;
        end
        $display("reset_releases = %0d", RELEASES);
        $display("ratio_code = %0d", ratio_code);
        $display("ratio_pin = %0d", ratio_pin);
        $display("sequencer_state = %0d", dut.state);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset test done");
        $finish;
    end

endmodule
