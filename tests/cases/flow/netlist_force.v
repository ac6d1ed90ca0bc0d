module cal_fsm (clk,
    force,
    hold);
 input clk;
 output force;
 output hold;

 sky130_fd_sc_hd__dfstp_1 \force$_DFF_PN1_  (.D(_006_),
    .Q(net10),
    .CLK(clk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output11 (.A(net10),
    .X(force));
 sky130_fd_sc_hd__buf_2 \u_force.enforce  (.A(net10),
    .X(hold));
endmodule
