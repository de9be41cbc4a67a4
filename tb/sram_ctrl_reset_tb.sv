// Control logic reset test
`timescale 1ns / 1ps

module sram_ctrl_reset_tb;

    // Cycle times
    localparam real HIGH_PHASE = 6.0;
    localparam real LOW_PHASE = 4.0;
    localparam real PERIOD = HIGH_PHASE + LOW_PHASE;
    localparam real D0_DELAY = 1.0;
    localparam real DSE_DELAY = 1.8;
    localparam real SENSE_DELAY = 2.2;
    localparam real DLAT_DELAY = 2.6;
    localparam real TAP_FALL = 0.1;
    localparam real WORDLINE_DELAY = 0.4;
    localparam int  OUTPUT_BITS = 5 + 32 + 5 + 32;

    // Pins, all unknown at power-up
    logic        clk;
    logic        rst_n;
    logic        cs;
    logic        we;
    logic [4:0]  addr;
    logic [31:0] din;
    logic        mode;
    logic        d0;
    logic        dse;
    logic        dlat;
    logic        wl_replica;
    logic [31:0] sa_out;

    logic [4:0]  addr_q;
    logic [31:0] din_q;
    logic        row_en;
    logic        pre_n;
    logic        wr_en;
    logic        fast_en;
    logic        lp_en;
    logic [31:0] dout;

    sram_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .addr(addr), .din(din), .mode(mode),
        .d0(d0), .dse(dse), .wl_replica(wl_replica), .dlat(dlat), .sa_out(sa_out),
        .addr_q(addr_q), .din_q(din_q), .row_en(row_en), .pre_n(pre_n), .wr_en(wr_en),
        .fast_en(fast_en), .lp_en(lp_en), .dout(dout)
    );

    int    seed = 5;
    int    unknown_outputs = 0;
    int    checks = 0;
    bit    checking = 1'b0;
    bit    clock_on = 1'b0;
    string case_name = "power-up";

    // Follow row_en with the replica wordline
    always @(row_en)
        wl_replica <= #(WORDLINE_DELAY) row_en;

    // Delay line and amplifiers
    initial begin
        wait (clock_on);
        clk = 1'b0;
        d0 = 1'b0;
        dse = 1'b0;
        dlat = 1'b0;
        #(LOW_PHASE);
        forever begin
            clk = 1'b1;
            d0 <= #(D0_DELAY) 1'b1;
            dse <= #(DSE_DELAY) 1'b1;
            sa_out <= #(SENSE_DELAY) $random(seed);
            dlat <= #(DLAT_DELAY) 1'b1;
            #(HIGH_PHASE);
            clk = 1'b0;
            d0 <= #(TAP_FALL) 1'b0;
            dse <= #(TAP_FALL) 1'b0;
            dlat <= #(TAP_FALL) 1'b0;
            #(LOW_PHASE);
        end
    end

    // Count unknown output bits
    function automatic int unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {addr_q, din_q, row_en, pre_n, wr_en, fast_en, lp_en, dout};
        unknown_bits = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown_bits++;
    endfunction

    // Check 1 ps after every edge, in reset and after it
    always @(clk, d0, dse, dlat, wl_replica, rst_n, sa_out) begin
        int count;
        #0.001;
        if (checking) begin
            checks++;
            count = unknown_bits();
            if (count != 0) begin
                unknown_outputs += count;
                $display("UNKNOWN at %t, %s, rst_n %b: %0d bits (addr_q %b, din_q %h, row_en %b, pre_n %b, wr_en %b, fast_en %b, lp_en %b, dout %h)",
                         $realtime, case_name, rst_n, count, addr_q, din_q, row_en, pre_n, wr_en, fast_en, lp_en, dout);
            end
        end
    end

    // Set up an access for the next rising edge
    task automatic prepare(input logic select, input logic write);
        @(negedge clk);
        cs = select;
        we = write;
        addr = $random(seed);
        din = $random(seed);
    endtask

    // Reset from a time after the rising edge until another
    task automatic reset_at(input string name, input real assert_time, input real release_time,
                            input logic select, input logic write, input bit unknown_inputs = 1'b0);
        prepare(select, write);
        @(posedge clk);
        case_name = $sformatf("%0s, %0s", name, !select ? "deselected" : write ? "write" : "read");
        #(assert_time);
        rst_n = 1'b0;

        // Float the inputs while in reset
        if (unknown_inputs) begin
            #0.5;
            {cs, we, addr, din, mode} = 'x;
            #(release_time - assert_time - 1.0);
            {cs, we, mode} = 3'b100;
            addr = $random(seed);
            din = $random(seed);
            #0.5;
        end else begin
            #(release_time - assert_time);
        end
        rst_n = 1'b1;

        // Run two accesses after the release
        prepare(1'b1, 1'b0);
        prepare(1'b1, 1'b1);
        @(posedge clk);
        #(PERIOD - 0.5);
    endtask

    initial begin
        logic select;
        logic write;

        $timeformat(-9, 3, " ns", 0);

        // Assert reset from power-up, with the clock and inputs unknown
        #2.0;
        rst_n = 1'b0;
        checking = 1'b1;
        #3.0;
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        {cs, we, mode} = 3'b101;
        addr = 5'd3;
        din = 32'h0;
        @(negedge clk);
        #2.0;
        rst_n = 1'b1;
        $display("reset test: power-up checked, %0d unknown output bits", unknown_outputs);

        // Reset in every phase of a read, a write and a deselected cycle
        for (int kind = 0; kind < 3; kind++) begin
            select = kind != 2;
            write = kind == 1;
            reset_at("clock low", HIGH_PHASE + 1.0, HIGH_PHASE + 3.0, select, write);
            reset_at("clk high before d0", 0.3, 0.8, select, write);
            reset_at("wordline on, before dse", D0_DELAY + 0.3, D0_DELAY + 0.6, select, write);
            reset_at("after dse, before dlat", DSE_DELAY + 0.1, DLAT_DELAY - 0.1, select, write);
            reset_at("latch open", DLAT_DELAY + 0.4, DLAT_DELAY + 1.4, select, write);
            reset_at("across the falling edge", HIGH_PHASE - 0.5, HIGH_PHASE + 0.5, select, write);
            reset_at("after clk falls, before d0 and the replica", HIGH_PHASE + 0.05, HIGH_PHASE + 0.3, select, write);
            reset_at("across the rising edge", PERIOD - 0.5, PERIOD + 0.5, select, write);
            reset_at("released at the rising edge", HIGH_PHASE + 2.0, PERIOD, select, write);
            reset_at("asserted at the rising edge", PERIOD, PERIOD + 1.0, select, write);
            reset_at("short pulse while the latch is open", DLAT_DELAY + 0.2, DLAT_DELAY + 0.21, select, write);
            reset_at("held for three cycles", D0_DELAY + 0.5, D0_DELAY + 0.5 + 3 * PERIOD, select, write);
            reset_at("held with unknown inputs", D0_DELAY + 0.5, D0_DELAY + 0.5 + 2 * PERIOD, select, write, 1'b1);
            $display("reset test: %0s cases checked, %0d unknown output bits",
                     !select ? "deselected" : write ? "write" : "read", unknown_outputs);
        end

        // Give no figure from a run that checked too little
        if (checks < 1000)
            $fatal(1, "reset test: only %0d checks ran", checks);

        $display("reset test: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
