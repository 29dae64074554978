module ishex_seq (clk,
    el,
    fs,
    rst_n,
    sh,
    test_en,
    tp,
    state);
 input clk;
 output el;
 output fs;
 input rst_n;
 output sh;
 input test_en;
 output tp;
 output [1:0] state;

 wire net1;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire _000_;

 sky130_fd_sc_hd__dfrtp_1 \el$_DFF_PN0_  (.D(_000_),
    .Q(net3),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \fs$_DFF_PN1_  (.D(net3),
    .Q(net4),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \sh$_DFF_PN1_  (.D(net4),
    .Q(net5),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFFE_PN0N_  (.D(net5),
    .Q(net6),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \state[1]$_DFFE_PN0N_  (.D(net6),
    .Q(net7),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \tp$_DFF_PN0_  (.D(net7),
    .Q(net8),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__and2_1 _100_ (.A(test_en),
    .B(net8),
    .X(_000_));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input2 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output4 (.A(net3),
    .X(el));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output5 (.A(net4),
    .X(fs));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output6 (.A(net5),
    .X(sh));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output7 (.A(net6),
    .X(state[0]));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output8 (.A(net7),
    .X(state[1]));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output9 (.A(net8),
    .X(tp));
endmodule
