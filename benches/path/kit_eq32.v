// Kit comparator for the path study
module kit_eq32 (
    input  wire [31:0] A,
    input  wire [31:0] B,
    input  wire        EN,
    output wire        MATCH
);
    assign MATCH = EN & (A == B);
endmodule
