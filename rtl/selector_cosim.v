module selector_cosim (
    input  wire [17:0] din,
    output wire [24:0] dout
);

    selector core (
        .clks (din[0]),
        .rst  (din[1]),
        .t    (din[17:2]),
        .sel  (dout[15:0]),
        .wlev (dout[16]),
        .wcar (dout[17]),
        .code (dout[22:18]),
        .chop (dout[23]),
        .chop_next (dout[24])
    );

endmodule
