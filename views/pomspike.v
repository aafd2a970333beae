// pomspike IR-UWB pulse generator macro, black box for a chip's netlist
(* blackbox *)
module pomspike (
    inout  vcc,
    inout  vss,
    input  trig,
    input  en,
    input  blank1,
    input  blank0,
    input  data,
    input  iref,
    output out,
    output outb,
    inout  lca,
    inout  lcb,
    inout  tap
);
endmodule
