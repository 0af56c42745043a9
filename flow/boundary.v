module steer_boundary (
    input  clk,
    input  sel,
    input  preset,
    output clkd,
    output d,
    output pr,
    output therm
);

    wire ck0;

    // clock buffers of steer_top
    sky130_fd_sc_hd__clkbuf_4 xck0 (.A(clk), .X(ck0));
    sky130_fd_sc_hd__clkbuf_8 xck1 (.A(ck0), .X(clkd));

    // output buffers ahead of a driver and of the pre-set switch
    sky130_fd_sc_hd__buf_1 xbs (.A(sel), .X(d));
    sky130_fd_sc_hd__buf_4 xbp (.A(preset), .X(pr));

    // launch flop of the modulator
    sky130_fd_sc_hd__dfxtp_1 xmod (.CLK(clk), .D(sel), .Q(therm));

endmodule
