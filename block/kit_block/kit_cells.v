// Kit equivalents of the ACRL cells
//
// Each module stands in for the ACRL cell of its name, built from kit cells
// only, so that the tag match block can be routed again without the ACRL
// library. Synthesis flattens them and keeps the kit instances.

// XNOR2 as the kit's own cell
module acrl_xnor2_1 (input wire A, input wire B, output wire Y);
    sg13g2_xnor2_1 gate (.A(A), .B(B), .Y(Y));
endmodule

// Four-bit mismatch as four XNOR2 into a NAND4
module acrl_eq4_1 (input wire A0, input wire A1, input wire A2, input wire A3,
                   input wire B0, input wire B1, input wire B2, input wire B3,
                   output wire NEQ);
    wire [3:0] equal;
    sg13g2_xnor2_1 bit0 (.A(A0), .B(B0), .Y(equal[0]));
    sg13g2_xnor2_1 bit1 (.A(A1), .B(B1), .Y(equal[1]));
    sg13g2_xnor2_1 bit2 (.A(A2), .B(B2), .Y(equal[2]));
    sg13g2_xnor2_1 bit3 (.A(A3), .B(B3), .Y(equal[3]));
    sg13g2_nand4_1 reduce (.A(equal[0]), .B(equal[1]), .C(equal[2]), .D(equal[3]), .Y(NEQ));
endmodule

// NOR8 as two NOR4 into an AND2
module acrl_nor8_1 (input wire A0, input wire A1, input wire A2, input wire A3,
                    input wire A4, input wire A5, input wire A6, input wire A7,
                    output wire Y);
    wire low_half;
    wire high_half;
    sg13g2_nor4_1 low (.A(A0), .B(A1), .C(A2), .D(A3), .Y(low_half));
    sg13g2_nor4_1 high (.A(A4), .B(A5), .C(A6), .D(A7), .Y(high_half));
    sg13g2_and2_1 reduce (.A(low_half), .B(high_half), .X(Y));
endmodule
