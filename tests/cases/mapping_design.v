// The design of the mapping gate. Every output depends on several inputs, since our
// libraries hold no tie cells and no output may be constant or a bare input.
module compare_add (
    input  [3:0] a,
    input  [3:0] b,
    input  [2:0] x,
    input  [2:0] y,
    input        carry_in,
    output       equal,
    output       less,
    output [2:0] sum,
    output       carry_out
);

    // 4-bit comparator
    assign equal = a == b;
    assign less = a < b;

    // 3-bit adder
    assign {carry_out, sum} = x + y + carry_in;

endmodule
