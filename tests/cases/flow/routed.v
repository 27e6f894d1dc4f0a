module zcs_search (EARLY,
    PHASE,
    RST_N,
    CODE);
 input EARLY;
 input PHASE;
 input RST_N;
 output [3:0] CODE;

 wire net1;
 wire clknet_0_PHASE;

 sky130_fd_sc_hd__dfrtp_1 \CODE[0]$_DFFE_PN0P_  (.D(net1),
    .Q(CODE[0]),
    .RESET_B(RST_N),
    .CLK(clknet_0_PHASE));
 sky130_fd_sc_hd__inv_1 _24_ (.A(EARLY),
    .Y(net1));
 sky130_fd_sc_hd__inv_1 clkload0 (.A(PHASE),
    .Y(clknet_0_PHASE));
 sky130_fd_sc_hd__inv_1 spare (.A(net1),
    .Y());
endmodule
