// SRAM control logic

// Access registers, phase gating and tail steering
module sram_ctrl_core (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cs,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic       mode,
    input  logic       d0,
    input  logic       dse,
    input  logic       wl_replica,
    input  logic       dlat,
    output logic [4:0] addr_q,
    output logic       row_en,
    output logic       pre_n,
    output logic       wr_en,
    output logic       fast_en,
    output logic       lp_en,
    output logic       latch_en
);

    logic cs_q;
    logic we_q;
    logic read;
    logic row_q;
    logic row_clear_n;

    // Register the access at the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cs_q   <= 1'b0;
            we_q   <= 1'b0;
            addr_q <= '0;
        end else begin
            cs_q   <= cs;
            we_q   <= we;
            addr_q <= addr;
        end
    end

    assign read = cs_q & ~we_q;

    // Hold the wordline enable of the access
    // A read's wordline falls when the tail turns on, one driver after dse, and
    // the amplifier senses the split held on the floating bitlines. The cut
    // clears row_q rather than joining row_en's gate, so d0 still reaches the
    // wordlines through one and3: the split at the tail grows about 2 mV a
    // picosecond, and a second gate on that path cost 80 mV at tt.
    assign row_clear_n = rst_n & ~(read & dse);

    always_ff @(posedge clk or negedge row_clear_n) begin
        if (!row_clear_n)
            row_q <= 1'b0;
        else
            row_q <= cs;
    end

    // Gate the phases
    // Precharge stays off until d0 has fallen and the replica wordline, which
    // falls as the slowest real wordline does, is off too.
    assign pre_n  = cs_q & (clk | d0 | wl_replica);
    assign row_en = row_q & clk & d0;
    assign wr_en  = cs_q & we_q & clk & d0;

    // Select the tail by mode
    // These are static through the access; sense_enable gates them with dse.
    assign fast_en = read & mode;
    assign lp_en   = read & ~mode;

    // Open the output latches once the amplifier has resolved
    assign latch_en = read & clk & dlat;

endmodule

// Write data register and output latch of one bit
module sram_data_bit (
    input  logic clk,
    input  logic rst_n,
    input  logic we,
    input  logic latch_en,
    input  logic din,
    input  logic sa_out,
    output logic din_q,
    output logic dout
);

    // Load write data only on a write
    // din_q swings the write driver's inverter, whose output couples about
    // 3 fF into bl in the drawn column. A change at the start of a read
    // lifted the floating bitline by 140 mV against the read's split.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            din_q <= 1'b0;
        else if (we)
            din_q <= din;
    end

    always_latch begin
        if (!rst_n)
            dout = 1'b0;
        else if (latch_en)
            dout = sa_out;
    end

endmodule

// Control logic of the macro
module sram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [4:0]  addr,
    input  logic [31:0] din,
    input  logic        mode,
    input  logic        d0,
    input  logic        dse,
    input  logic        wl_replica,
    input  logic        dlat,
    input  logic [31:0] sa_out,
    output logic [4:0]  addr_q,
    output logic [31:0] din_q,
    output logic        row_en,
    output logic        pre_n,
    output logic        wr_en,
    output logic        fast_en,
    output logic        lp_en,
    output logic [31:0] dout
);

    logic latch_en;

    sram_ctrl_core core (
        .clk, .rst_n, .cs, .we, .addr, .mode, .d0, .dse, .wl_replica, .dlat,
        .addr_q, .row_en, .pre_n, .wr_en, .fast_en, .lp_en, .latch_en
    );

    for (genvar bit_index = 0; bit_index < 32; bit_index++) begin : data
        sram_data_bit bits (
            .clk, .rst_n, .we, .latch_en,
            .din(din[bit_index]), .sa_out(sa_out[bit_index]),
            .din_q(din_q[bit_index]), .dout(dout[bit_index])
        );
    end

endmodule
