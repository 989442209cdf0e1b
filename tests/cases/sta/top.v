module top (en, d, pad, y);
    input en;
    input d;
    inout pad;
    output y;

    lode_pad_bidir u (.pad(pad), .c2p(d), .c2p_en(en), .pu_en(1'b0), .pd_en(1'b0), .p2c(y));
endmodule
