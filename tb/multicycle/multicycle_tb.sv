// Bring-up of the synthesised lepsa_logic, logging the clk2g edges where watched flip-flops change
`timescale 1ps / 1ps

module multicycle_tb;

    // WATCHED and the assignment of watched come from the generated list of flip-flops
    `include "watch.svh"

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
    // The register port runs at about 390 MHz, well above its 100 MHz, to keep the run short.
    // Its handshakes hold for any ratio of the clocks.
    always #1285 cfg_clk = !cfg_clk;

    // Register map and sequencer states, as in rtl/regs.sv and rtl/sequencer.sv
    localparam logic [4:0] A_CONTROL = 5'h00;
    localparam logic [4:0] A_WINDOW = 5'h02;
    localparam logic [4:0] A_CAL_SETTLE = 5'h04;
    localparam logic [4:0] A_TIMEOUT_CAL = 5'h0A;
    localparam logic [4:0] A_TIMEOUT_ADAPT = 5'h0B;
    localparam logic [4:0] A_TIMEOUT_LOCK = 5'h0C;
    localparam logic [4:0] A_TIMEOUT_CHECK = 5'h0D;
    localparam logic [4:0] A_STATUS = 5'h10;
    localparam logic [4:0] A_TIMEOUTS = 5'h11;
    localparam logic [3:0] S_READY = 4'd7;
    localparam logic [3:0] S_FAIL = 4'd8;

    // Register defaults, A_CONTROL to A_TIMEOUT_CHECK
    logic [15:0] defaults [14] = '{16'h0000, 16'd68, 16'd127, 16'd16, 16'd32, 16'd8, 16'd0,
                                  16'h0088, 16'h004A, 16'd16, 16'd32, 16'd500, 16'd250, 16'd250};
    logic [15:0] widths [14] = '{16'h001F, 16'h007F, 16'h00FF, 16'h00FF, 16'h00FF, 16'h000F,
                                16'h003F, 16'h00FF, 16'h00FF, 16'hFFFF, 16'hFFFF, 16'hFFFF,
                                16'hFFFF, 16'hFFFF};

    // Slice models. The comparators ask for a higher code below their targets, so each
    // calibration settles on its target and the boost loop hunts around its own.
    logic [3:0] term_target = 4'd6, lpf_target = 4'd9, boost_target = 4'd10;
    logic       boost_stuck_up = 1'b0;
    int         boost_code;

    always_comb begin
        boost_code = $countones(boost_therm);
        rcal_up = term_trim <= term_target;
        taucal_up = lpf_trim <= lpf_target;
        pcmp_up = boost_stuck_up || boost_code < boost_target;
    end

    // Words: PRBS7 data, plain, with single errors or inverted, and edge bits that give random,
    // early or late votes. Edge bit i lies between data bits i and i + 1.
    localparam int EDGES_RANDOM = 0;
    localparam int EDGES_EARLY = 1;
    localparam int EDGES_LATE = 2;
    int         edge_mode = EDGES_RANDOM;
    logic       invert = 1'b0;
    int         error_every = 0;
    logic [6:0] prbs = 7'h7F;
    logic [8:0] bits;
    int         words_sent = 0;
    integer     seed = 11;

    function automatic logic prbs_step();
        logic next;
        next = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], next};
        return next;
    endfunction

    initial bits[8] = prbs_step();

    always @(posedge clk2g) begin
        #50;
        bits[0] = bits[8];
        for (int i = 1; i < 9; i++)
            bits[i] = prbs_step();
        words_sent++;
        word_d = bits[7:0] ^ {8{invert}};
        if (error_every != 0 && words_sent % error_every == 0)
            word_d[words_sent % 8] = !word_d[words_sent % 8];
        for (int i = 0; i < 8; i++) begin
            case (edge_mode)
                EDGES_EARLY: word_e[i] = word_d[i];
                EDGES_LATE: word_e[i] = i == 7 ? bits[8] ^ invert : word_d[i + 1];
                default: word_e[i] = $random(seed);
            endcase
        end
    end

    // Change log. Each sample is taken 100 ps after a rising edge, so a change between two samples
    // belongs to the edge of the later one, and tick at that edge is the inverse of clk1g at the
    // sample before (clk1g and tick are flip-flops that toggle together from opposite resets).
    // Intervals that hold a reset are left out, because the reset changes the flip-flops.
    logic [WATCHED-1:0] previous;
    logic       tick_before = 1'b1;
    logic       reset_seen = 1'b1;
    int         edge_count = 0, logged_edges = 0, unknown_samples = 0;
    int         log_file;

    initial log_file = $fopen("changes.log", "w");

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk2g) begin
        #100;
        edge_count++;
        if (!rst_n || reset_seen) begin
            reset_seen = !rst_n;
        end else begin
            logged_edges++;
            if ($isunknown(watched) || $isunknown(clk1g)) begin
                unknown_samples++;
            end else if (watched != previous) begin
                $fwrite(log_file, "edge %0d tick %0d %h\n", edge_count, tick_before, watched ^ previous);
            end
        end
        previous = watched;
        tick_before = !clk1g;
    end

    // A watched flip-flop must never change between a rising edge and the falling one after it
    always @(negedge clk2g) begin
        #100;
        if (rst_n && !reset_seen && !$isunknown(watched) && watched != previous) begin
            $fwrite(log_file, "fall %0d %h\n", edge_count, watched ^ previous);
            previous = watched;
        end
    end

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
        if (cfg_busy)
            $display("register port still busy at %0t ps", $time);
    endtask

    task automatic write_register(input logic [4:0] addr, input logic [15:0] value);
        cfg_access(1'b1, addr, value);
    endtask

    task automatic read_register(input logic [4:0] addr, output logic [15:0] value);
        cfg_access(1'b0, addr, 16'd0);
        value = cfg_rdata;
    endtask

    // Polls the state until it is one of two, for at most a number of clk2g cycles
    task automatic wait_state(input logic [3:0] wanted, input logic [3:0] other, input int cycles,
                              output logic [3:0] state);
        logic [15:0] status;
        int waited;
        waited = 0;
        do begin
            repeat (100) @(posedge clk2g);
            waited += 100;
            read_register(A_STATUS, status);
            state = status[3:0];
        end while (state != wanted && state != other && waited < cycles);
    endtask

    task automatic start_run(input logic [15:0] control);
        rst_n = 1'b0;
        repeat (20) @(posedge clk2g);
        #90 rst_n = 1'b1;
        // The cfg side leaves reset after two cfg_clk edges
        repeat (20) @(posedge clk2g);
        write_register(A_WINDOW, 16'd8);
        write_register(A_CAL_SETTLE, 16'd8);
        write_register(A_CONTROL, control);
    endtask

    task automatic report_run(input string name);
        logic [15:0] status, timeouts;
        read_register(A_STATUS, status);
        read_register(A_TIMEOUTS, timeouts);
        $display("run %s state %0d timeouts %b at edge %0d", name, status[3:0], timeouts[4:0], edge_count);
    endtask

    logic [3:0] state;
    logic [15:0] value;

    initial begin
        // Mission mode: both calibrations, boost hunting around its target, lock on random edges
        start_run(16'h0000);
        wait_state(S_READY, S_FAIL, 40000, state);
        report_run("mission");

        // CDR swung a full turn each way, and its integrator to both limits
        edge_mode = EDGES_EARLY;
        repeat (600) @(posedge clk2g);
        edge_mode = EDGES_LATE;
        repeat (1100) @(posedge clk2g);
        edge_mode = EDGES_RANDOM;
        repeat (200) @(posedge clk2g);

        // Single errors, then an inverted stream that the checker counts as 16 errors a word
        error_every = 3;
        repeat (300) @(posedge clk2g);
        error_every = 0;
        invert = 1'b1;
        repeat (1100) @(posedge clk2g);
        invert = 1'b0;
        repeat (200) @(posedge clk2g);

        // Every setting bit flipped, then every address read. The next run starts from reset.
        for (int addr = 0; addr < 14; addr++) begin
            write_register(5'(addr), defaults[addr] ^ widths[addr]);
            repeat (20) @(posedge clk2g);
        end
        for (int addr = 0; addr < 25; addr++)
            read_register(5'(addr), value);
        report_run("mission settings");

        // PRBS7 test mode: the ends of both calibration ranges, and the boost and CDR held up
        // until their time-outs
        term_target = 4'd15;
        lpf_target = 4'd0;
        boost_stuck_up = 1'b1;
        start_run(16'h0010);
        write_register(A_TIMEOUT_ADAPT, 16'd8);
        write_register(A_TIMEOUT_LOCK, 16'd2);
        wait_state(S_READY, S_FAIL, 40000, state);
        report_run("test");

        // Test mode with every state timing out: long settling, no lock and a dead link
        term_target = 4'd6;
        lpf_target = 4'd9;
        boost_stuck_up = 1'b0;
        edge_mode = EDGES_EARLY;
        invert = 1'b1;
        start_run(16'h0010);
        write_register(A_CAL_SETTLE, 16'd255);
        write_register(A_TIMEOUT_CAL, 16'd1);
        write_register(A_TIMEOUT_ADAPT, 16'd2);
        write_register(A_TIMEOUT_LOCK, 16'd4);
        write_register(A_TIMEOUT_CHECK, 16'd4);
        wait_state(S_FAIL, S_READY, 40000, state);
        report_run("time-outs");

        $fclose(log_file);
        $display("edges = %0d", edge_count);
        $display("logged_edges = %0d", logged_edges);
        $display("unknown_samples = %0d", unknown_samples);
        $display("multicycle run done");
        $finish;
    end

endmodule
