// Parameter lines for the reader's tests
`include "disciplines.vams"

module scales(a, b);
    inout a, b;
    electrical a, b;

    parameter real plain = 18.5;
    parameter real pico = 60p;             // trailing comment
    parameter real milli = 2.0m;
    parameter real femto = 132f;
    parameter real nano = 4.9n;
    parameter real micro = 3u;
    parameter real kilo = 1.5k;
    parameter real mega = 2M;              // mega in Verilog-A
    parameter real exponent = 1.2e-3;
    parameter real negative = -0.5;
    parameter real ranged = 10p from (0:inf);
    parameter real first = 1n, second = 2.5n;

    // parameter real commented = 5;
    /* parameter real blocked = 6; */
    parameter integer whole = 3;
    parameter real product = 2 * 3;
    parameter real odd = 3x;
    parameter real twice = 1;
    parameter real twice = 2;

analog begin
end
endmodule
