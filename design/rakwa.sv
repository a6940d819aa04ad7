// Port view of the Rakwa hard block for the receiver's netlist; the block itself is analog and drawn.
module rakwa (
    input  wire in_i,
    input  wire in_q,
    input  wire vcm,
    input  wire ibias,
    input  wire trim0,
    input  wire trim1,
    input  wire trim2,
    input  wire trim3,
    input  wire trim4,
    input  wire en,
    input  wire side,
    output wire out,
    inout  wire vdd,
    inout  wire vss
);
endmodule
