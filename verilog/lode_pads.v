`timescale 1ns/10ps

`celldefine
module lode_pad_in (pad, p2c, iovdd, iovss, vdd, vss);
    inout pad;
    output p2c;
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;

    assign p2c = pad;
endmodule
`endcelldefine

`celldefine
module lode_bondpad (pad);
    inout pad;
endmodule
`endcelldefine
