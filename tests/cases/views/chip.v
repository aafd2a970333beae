// A chip's netlist that places the macro by its black box
module chip (
    inout  vdd,
    inout  gnd,
    input  trigger,
    input  enable,
    input  [1:0] code,
    input  bit_in,
    input  bias_in,
    output rf_p,
    output rf_n,
    inout  coil_a,
    inout  coil_b,
    inout  coil_tap
);
    pomspike uwb (
        .vcc(vdd), .vss(gnd), .trig(trigger), .en(enable),
        .blank1(code[1]), .blank0(code[0]), .data(bit_in), .iref(bias_in),
        .out(rf_p), .outb(rf_n), .lca(coil_a), .lcb(coil_b), .tap(coil_tap)
    );
endmodule
