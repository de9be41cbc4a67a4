// Control logic testbench
`timescale 1ns / 1ps

module sram_ctrl_tb;

    localparam int RANDOM_CYCLES = 4000;
    localparam int WORDS = 32;

    // Pins
    logic        clk = 1'b0;
    logic        rst_n;
    logic        cs = 1'b0;
    logic        we = 1'b0;
    logic [4:0]  addr = '0;
    logic [31:0] din = '0;
    logic        mode = 1'b1;
    logic        d0 = 1'b0;
    logic        dse = 1'b0;
    logic        dlat = 1'b0;
    logic        wl_replica = 1'b0;
    logic [31:0] sa_out = '0;

    logic [4:0]  addr_q;
    logic [31:0] din_q;
    logic        row_en;
    logic        pre_n;
    logic        wr_en;
    logic        fast_en;
    logic        lp_en;
    logic [31:0] dout;
    logic        latch_en;

    sram_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .addr(addr), .din(din), .mode(mode),
        .d0(d0), .dse(dse), .wl_replica(wl_replica), .dlat(dlat), .sa_out(sa_out),
        .addr_q(addr_q), .din_q(din_q), .row_en(row_en), .pre_n(pre_n), .wr_en(wr_en),
        .fast_en(fast_en), .lp_en(lp_en), .dout(dout)
    );

    assign latch_en = dut.core.latch_en;

    // Random streams
    int clock_seed = 11;
    int stimulus_seed = 23;

    // Draw a time on a 10 ps grid
    // Every edge then lands on the grid, so the checks 1 ps after an edge never
    // share a time step with the next edge.
    function automatic real on_grid(input int unsigned raw, input real low, input real high);
        int unsigned steps;
        steps = $rtoi((high - low) * 100.0 + 0.5);
        return low + 0.01 * (raw % (steps + 1));
    endfunction

    function automatic int unsigned draw(input int unsigned raw, input int unsigned range);
        return raw % range;
    endfunction

    // Array and amplifiers
    logic [31:0] array [WORDS];
    logic [31:0] idle_word;
    logic [1:0]  trim = 2'd1;
    real         high_phase = 6.0;
    real         low_phase = 4.0;
    real         wordline_rise = 0.4;
    real         wordline_fall = 0.2;
    bit          clock_on = 1'b0;
    bit          stop_clock_low = 1'b0;
    int          cycle = 0;
    bit          split_held;
    logic [31:0] split_word;

    // Write the row while its wordline and the write driver are on
    always @(wr_en, row_en, addr_q, din_q)
        if (wr_en === 1'b1 && row_en === 1'b1)
            array[addr_q] = din_q;

    // Follow row_en with the replica wordline
    always @(row_en)
        if (row_en === 1'b1)
            wl_replica <= #(wordline_rise) 1'b1;
        else
            wl_replica <= #(wordline_fall) 1'b0;

    // Delay line
    initial begin : delay_line
        real d0_rise;
        real dse_rise;
        real sense_time;
        real dlat_rise;
        real dse_fall;

        wait (clock_on);
        forever begin
            // Pick this cycle's times
            high_phase = mode ? on_grid($random(clock_seed), 6.0, 7.0)
                              : on_grid($random(clock_seed), 20.0, 21.0);
            low_phase = stop_clock_low ? on_grid($random(clock_seed), 40.0, 60.0)
                                       : on_grid($random(clock_seed), 4.0, 6.0);
            d0_rise = on_grid($random(clock_seed), 0.6, 1.2);
            dse_rise = d0_rise + 0.5 + 0.4 * trim + on_grid($random(clock_seed), 0.0, 0.1);
            if (mode) begin
                sense_time = dse_rise + on_grid($random(clock_seed), 0.3, 0.6);
                dlat_rise = dse_rise + on_grid($random(clock_seed), 0.7, 0.9);
            end else begin
                sense_time = dse_rise + on_grid($random(clock_seed), 1.5, 3.0);
                dlat_rise = dse_rise + on_grid($random(clock_seed), 3.2, 4.0);
            end
            wordline_rise = on_grid($random(clock_seed), 0.3, 0.6);
            wordline_fall = on_grid($random(clock_seed), 0.05, 0.5);

            // Hold the amplifiers at the opposite of the coming word
            // The idle level then differs in every bit from what a read returns, so a
            // latch that opens early shows on dout.
            idle_word = ~array[addr];
            sa_out = idle_word;

            // Run the high phase
            clk = 1'b1;
            cycle++;
            d0 <= #(d0_rise) 1'b1;
            dlat <= #(dlat_rise) 1'b1;
            #(dse_rise);

            // Take the split that the wordline has built when the tail turns on
            // A read's wordline falls at dse, so the amplifier resolves from the
            // split held on the floating bitlines.
            split_held = (fast_en === 1'b1 || lp_en === 1'b1) && row_en === 1'b1;
            split_word = array[addr_q];
            dse = 1'b1;
            #(sense_time - dse_rise);
            if (split_held)
                sa_out = split_word;
            #(high_phase - sense_time);

            // Release the taps within two gate delays of the falling edge
            clk = 1'b0;
            dse_fall = on_grid($random(clock_seed), 0.02, 0.15);
            d0 <= #(on_grid($random(clock_seed), 0.02, 0.15)) 1'b0;
            dse <= #(dse_fall) 1'b0;
            dlat <= #(on_grid($random(clock_seed), 0.02, 0.15)) 1'b0;
            sa_out <= #(dse_fall + on_grid($random(clock_seed), 0.05, 0.2)) idle_word;
            #(low_phase);
        end
    end

    // Reference model
    logic        model_selected;
    logic        model_write;
    logic        model_read;
    logic [4:0]  model_addr_q;
    logic [31:0] model_din_q;
    logic        model_row_en;
    logic        model_pre_n;
    logic        model_wr_en;
    logic        model_fast_en;
    logic        model_lp_en;
    logic        model_latch_en;
    logic [31:0] model_dout;
    logic [31:0] scoreboard [WORDS];
    logic [31:0] expected_word;
    int          fast_reads = 0;
    int          low_power_reads = 0;
    int          writes = 0;
    int          deselected = 0;

    // Register the access, or clear it in reset
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_selected = 1'b0;
            model_write = 1'b0;
            model_read = 1'b0;
            model_addr_q = '0;
            model_din_q = '0;
            model_row_en = 1'b0;
            model_pre_n = 1'b0;
            model_wr_en = 1'b0;
            model_fast_en = 1'b0;
            model_lp_en = 1'b0;
            model_latch_en = 1'b0;
            model_dout = '0;
        end else begin
            model_selected = cs;
            model_write = cs && we;
            model_read = cs && !we;
            model_addr_q = addr;
            if (we)
                model_din_q = din;
            model_pre_n = cs;
            model_fast_en = model_read && mode;
            model_lp_en = model_read && !mode;
            if (model_read)
                expected_word = scoreboard[addr];
            if (model_write)
                scoreboard[addr] = din;

            // Count the kinds of access
            if (model_read && mode)
                fast_reads++;
            else if (model_read)
                low_power_reads++;
            else if (model_write)
                writes++;
            else
                deselected++;
        end
    end

    // Open the wordline and write driver at d0
    always @(posedge d0)
        if (model_selected) begin
            model_row_en = 1'b1;
            model_wr_en = model_write;
        end

    // Cut a read's wordline when the tail turns on
    always @(posedge dse)
        if (model_read)
            model_row_en = 1'b0;

    // Close the access at the falling edge
    always @(negedge clk) begin
        model_row_en = 1'b0;
        model_wr_en = 1'b0;
        model_latch_en = 1'b0;
    end

    // Precharge once d0 and the replica wordline are both low
    always @(negedge d0 or negedge wl_replica)
        if (!clk && !d0 && !wl_replica)
            model_pre_n = 1'b0;

    // Open the output latch at dlat on a read
    always @(posedge dlat)
        if (model_read && clk) begin
            model_latch_en = 1'b1;
            model_dout = sa_out;
        end

    always @(sa_out)
        if (model_latch_en)
            model_dout = sa_out;

    // Checks
    int    checks = 0;
    int    failures = 0;
    bit    checking = 1'b0;
    string moment = "";
    logic [5:0] previous_phase = '0;

    function automatic string edge_name(input string name, input logic old_level, input logic new_level);
        if (old_level === new_level)
            return "";
        return {name, new_level === 1'b1 ? " rise, " : " fall, "};
    endfunction

    // Name the edges since the last check
    function automatic string name_moment();
        string text;
        text = {edge_name("rst_n", previous_phase[5], rst_n),
                edge_name("clk", previous_phase[4], clk),
                edge_name("d0", previous_phase[3], d0),
                edge_name("dse", previous_phase[2], dse),
                edge_name("dlat", previous_phase[1], dlat),
                edge_name("wl_replica", previous_phase[0], wl_replica)};
        if (text.len() == 0)
            return "an output or sa_out change";
        return text.substr(0, text.len() - 3);
    endfunction

    task automatic report(input string what, input string expected, input string seen);
        failures++;
        $display("FAIL at %t, cycle %0d, after %s: %s expected %s, seen %s",
                 $realtime, cycle, moment, what, expected, seen);
    endtask

    task automatic expect_bit(input string name, input logic seen, input logic expected);
        checks++;
        if (seen !== expected)
            report(name, $sformatf("%b", expected), $sformatf("%b", seen));
    endtask

    task automatic expect_word(input string name, input logic [31:0] seen, input logic [31:0] expected);
        checks++;
        if (seen !== expected)
            report(name, $sformatf("%h", expected), $sformatf("%h", seen));
    endtask

    task automatic expect_rule(input string rule, input logic holds);
        checks++;
        if (holds !== 1'b1)
            report({"rule '", rule, "'"}, "to hold", holds === 1'b0 ? "broken" : "unknown");
    endtask

    // Compare every output with the model
    task automatic compare_outputs();
        expect_word("addr_q", {27'b0, addr_q}, {27'b0, model_addr_q});
        expect_word("din_q", din_q, model_din_q);
        expect_bit("row_en", row_en, model_row_en);
        expect_bit("pre_n", pre_n, model_pre_n);
        expect_bit("wr_en", wr_en, model_wr_en);
        expect_bit("fast_en", fast_en, model_fast_en);
        expect_bit("lp_en", lp_en, model_lp_en);
        expect_bit("latch_en", latch_en, model_latch_en);
        expect_word("dout", dout, model_dout);
    endtask

    // Note a reset since the last rising edge
    // An asynchronous reset turns the precharge on at once while the wordline
    // that was on still falls, so the precharge rule skips such a cycle.
    bit reset_in_cycle = 1'b0;

    always @(posedge clk or negedge rst_n)
        reset_in_cycle = !rst_n;

    // Check the gating against the taps
    task automatic check_gating();
        expect_rule("row_en only while clk and d0 are high", !row_en || (clk && d0));
        expect_rule("a read's wordline off once dse is high", !(row_en && dse && model_read));
        expect_rule("wr_en only with row_en", !wr_en || (clk && d0 && row_en));
        expect_rule("latch_en only after dse and dlat in the high phase", !latch_en || (clk && dse && dlat));
        expect_rule("precharge off while a wordline is on", pre_n || (!row_en && !wl_replica) || reset_in_cycle);
        expect_rule("one tail at a time", !(fast_en && lp_en));
        expect_rule("no tail during a write", !(wr_en && (fast_en || lp_en)));
        expect_rule("tail held until d0 falls", !(model_read && (clk || d0)) || fast_en || lp_en);
    endtask

    // Check 1 ps after every edge
    always @(clk, d0, dse, dlat, wl_replica, rst_n, sa_out,
             addr_q, din_q, row_en, pre_n, wr_en, fast_en, lp_en, latch_en, dout) begin
        #0.001;
        if (checking) begin
            moment = name_moment();
            compare_outputs();
            check_gating();

            // Check the word read at the end of the high phase
            if (previous_phase[4] === 1'b1 && clk === 1'b0 && model_read)
                expect_word("dout at the end of a read", dout, expected_word);
        end
        previous_phase = {rst_n, clk, d0, dse, dlat, wl_replica};
    end

    // Stimulus
    // Each call applies the inputs of one access during the cycle before it,
    // at a random time or at the falling edge.
    task automatic apply(input logic select, input logic write, input logic [4:0] address,
                         input logic [31:0] data, input bit at_falling_edge);
        @(posedge clk);
        if (at_falling_edge)
            @(negedge clk);
        else
            #(on_grid($random(stimulus_seed), 0.1, high_phase + low_phase - 0.3));
        cs = select;
        we = write;
        addr = address;
        din = data;
    endtask

    task automatic read(input logic [4:0] address, input bit at_falling_edge = 1'b0);
        apply(1'b1, 1'b0, address, $random(stimulus_seed), at_falling_edge);
    endtask

    task automatic write(input logic [4:0] address, input logic [31:0] data, input bit at_falling_edge = 1'b0);
        apply(1'b1, 1'b1, address, data, at_falling_edge);
    endtask

    task automatic deselect(input logic write = 1'b0);
        apply(1'b0, write, $random(stimulus_seed), $random(stimulus_seed), 1'b0);
    endtask

    // Change mode and trim after a full deselected cycle
    task automatic change_mode(input logic new_mode);
        deselect();
        deselect();
        @(posedge clk);
        #(on_grid($random(stimulus_seed), 0.1, high_phase + low_phase - 0.3));
        mode = new_mode;
        trim = draw($random(stimulus_seed), 4);
    endtask

    // Reset in the middle of a read, after the wordline is on
    task automatic reset_during_read(input logic [4:0] address);
        read(address);
        @(posedge clk);
        @(posedge d0);
        #0.2;
        rst_n = 1'b0;
        @(negedge clk);
        #1.0;
        rst_n = 1'b1;
    endtask

    initial begin
        logic [4:0]  address;
        logic [31:0] data;
        int unsigned choice;

        $timeformat(-9, 3, " ns", 0);
        for (int word = 0; word < WORDS; word++) begin
            array[word] = $random(stimulus_seed);
            scoreboard[word] = array[word];
        end

        // Power up in reset
        #1.0;
        rst_n = 1'b0;
        checking = 1'b1;
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #1.0;
        rst_n = 1'b1;

        $display("logic bench: directed cases");

        // Write every row, then read it back
        for (int word = 0; word < WORDS; word++)
            write(word, {word[7:0], ~word[7:0], 8'h5a, 8'ha5});
        for (int word = 0; word < WORDS; word++)
            read(word);

        // Read after a write of the opposite data to another row
        write(5'd1, 32'h0000_0000);
        write(5'd2, 32'hffff_ffff);
        read(5'd1);
        write(5'd3, 32'hffff_ffff);
        read(5'd1);
        write(5'd4, 32'h0000_0000);
        read(5'd2);

        // Read each value after the opposite one
        read(5'd1);
        read(5'd2);
        read(5'd1);
        read(5'd2);

        // Change the address at the falling edge
        write(5'd6, 32'h1234_5678, 1'b1);
        read(5'd7, 1'b1);
        read(5'd6, 1'b1);
        write(5'd7, 32'h8765_4321, 1'b1);
        read(5'd6, 1'b1);
        read(5'd7, 1'b1);

        // Write and read back at once
        write(5'd9, 32'hdead_beef);
        read(5'd9);
        write(5'd9, 32'h2152_4110);
        read(5'd9);

        // Deselect, also with we high, and hold dout
        read(5'd9);
        deselect();
        deselect(1'b1);
        deselect(1'b1);
        read(5'd9);

        // Read in low-power mode, then return to fast
        change_mode(1'b0);
        read(5'd6);
        write(5'd10, 32'h0f0f_0f0f);
        read(5'd10);
        read(5'd7);
        change_mode(1'b1);
        read(5'd10);

        // Stop the clock low, then read
        stop_clock_low = 1'b1;
        read(5'd6);
        stop_clock_low = 1'b0;
        read(5'd7);

        // Reset in the middle of a read
        reset_during_read(5'd6);
        read(5'd7);
        read(5'd6);

        $display("logic bench: %0d failures after the directed cases", failures);

        // Random accesses
        for (int index = 0; index < RANDOM_CYCLES; index++) begin
            choice = draw($random(stimulus_seed), 100);
            address = draw($random(stimulus_seed), WORDS);
            data = $random(stimulus_seed);
            stop_clock_low = draw($random(stimulus_seed), 100) == 0;
            if (choice < 2)
                change_mode(!mode);
            else if (choice < 12)
                deselect(draw($random(stimulus_seed), 2));
            else if (choice < 50)
                write(address, data, draw($random(stimulus_seed), 8) == 0);
            else
                read(address, draw($random(stimulus_seed), 8) == 0);
            if ((index + 1) % 1000 == 0)
                $display("logic bench: %0d of %0d random accesses, %0d failures", index + 1, RANDOM_CYCLES, failures);
        end
        stop_clock_low = 1'b0;

        // Finish the last access
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2.0;

        $display("logic bench: %0d fast reads, %0d low-power reads, %0d writes, %0d deselected cycles",
                 fast_reads, low_power_reads, writes, deselected);
        $display("logic bench: %0d checks over %0d cycles", checks, cycle);

        // Give no figure from a run that checked too little
        if (checks < 100 * RANDOM_CYCLES || fast_reads < 100 || low_power_reads < 100
                || writes < 100 || deselected < 100)
            $fatal(1, "logic bench: too few checks or accesses of some kind");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
