module sram_ctrl (clk,
    cs,
    d0,
    rst_n,
    pre_n,
    row_en,
    wr_en);
 input clk;
 input cs;
 input d0;
 input rst_n;
 output pre_n;
 output row_en;
 output wr_en;

 wire trunk;
 wire branch_a;
 wire branch_b;
 wire capture;
 wire \core.cs_q ;

 sky130_fd_sc_hd__clkbuf_16 root (.A(clk),
    .X(trunk));
 sky130_fd_sc_hd__clkbuf_4 leaf_a (.A(trunk),
    .X(branch_a));
 sky130_fd_sc_hd__clkbuf_4 leaf_b (.A(trunk),
    .X(branch_b));
 sky130_fd_sc_hd__nor4_1 _116_ (.A(branch_a),
    .B(d0),
    .C(cs),
    .D(rst_n),
    .Y(capture));
 sky130_fd_sc_hd__dlxtp_1 \core.cs_q$_DLATCH_P_  (.D(cs),
    .GATE(capture),
    .Q(\core.cs_q ));
 sky130_fd_sc_hd__and3_1 _117_ (.A(d0),
    .B(branch_a),
    .C(\core.cs_q ),
    .X(pre_n));
 sky130_fd_sc_hd__and3_1 _118_ (.A(d0),
    .B(cs),
    .C(branch_b),
    .X(wr_en));
 sky130_fd_sc_hd__and3_1 _119_ (.A(branch_b),
    .B(d0),
    .C(\core.cs_q ),
    .X(row_en));
 sky130_fd_sc_hd__clkinvlp_4 clkload0 (.A(branch_b));
endmodule
