module steer_boundary (
    input  clk,
    input  sel,
    input  calen,
    input  samp,
    input  preset,
    input  precal,
    output clkd,
    output d,
    output ce,
    output sa,
    output pr,
    output pq,
    output therm
);

    wire ck0;

    // clock buffers of steer_top
    sky130_fd_sc_hd__clkbuf_4 xck0 (.A(clk), .X(ck0));
    sky130_fd_sc_hd__clkbuf_8 xck1 (.A(ck0), .X(clkd));

    // output buffers ahead of a driver, a cell's switches and the bias's switches
    sky130_fd_sc_hd__buf_2 xbs (.A(sel), .X(d));
    sky130_fd_sc_hd__buf_1 xbc (.A(calen), .X(ce));
    sky130_fd_sc_hd__buf_1 xba (.A(samp), .X(sa));
    sky130_fd_sc_hd__buf_4 xbp (.A(preset), .X(pr));
    sky130_fd_sc_hd__buf_1 xbq (.A(precal), .X(pq));

    // launch flop of the modulator
    sky130_fd_sc_hd__dfxtp_1 xmod (.CLK(clk), .D(sel), .Q(therm));

endmodule
