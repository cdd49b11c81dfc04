// Tag match block in ACRL cells
//
// A received 16-bit word with one even-parity bit per byte is compared with
// the tag's handle, and a Select length is tested for zero. Every input and
// both results sit in kit flip-flops. The ACRL cells are instanced by name,
// the registers are inferred.

module acrl_block (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [15:0] rx,
    input  wire [1:0]  rx_parity,
    input  wire [15:0] handle,
    input  wire [7:0]  length,
    output reg         match,
    output reg         length_zero
);

    // Input registers
    reg [15:0] rx_q;
    reg [1:0]  rx_parity_q;
    reg [15:0] handle_q;
    reg [7:0]  length_q;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_q <= 16'b0;
            rx_parity_q <= 2'b0;
            handle_q <= 16'b0;
            length_q <= 8'b0;
        end else begin
            rx_q <= rx;
            rx_parity_q <= rx_parity;
            handle_q <= handle;
            length_q <= length;
        end
    end

    // Handle compare, high on any mismatch
    wire [3:0] mismatch;

    acrl_eq4_1 handle_compare0 (.A0(rx_q[0]),  .A1(rx_q[1]),  .A2(rx_q[2]),  .A3(rx_q[3]),
                                .B0(handle_q[0]),  .B1(handle_q[1]),  .B2(handle_q[2]),  .B3(handle_q[3]),
                                .NEQ(mismatch[0]));
    acrl_eq4_1 handle_compare1 (.A0(rx_q[4]),  .A1(rx_q[5]),  .A2(rx_q[6]),  .A3(rx_q[7]),
                                .B0(handle_q[4]),  .B1(handle_q[5]),  .B2(handle_q[6]),  .B3(handle_q[7]),
                                .NEQ(mismatch[1]));
    acrl_eq4_1 handle_compare2 (.A0(rx_q[8]),  .A1(rx_q[9]),  .A2(rx_q[10]), .A3(rx_q[11]),
                                .B0(handle_q[8]),  .B1(handle_q[9]),  .B2(handle_q[10]), .B3(handle_q[11]),
                                .NEQ(mismatch[2]));
    acrl_eq4_1 handle_compare3 (.A0(rx_q[12]), .A1(rx_q[13]), .A2(rx_q[14]), .A3(rx_q[15]),
                                .B0(handle_q[12]), .B1(handle_q[13]), .B2(handle_q[14]), .B3(handle_q[15]),
                                .NEQ(mismatch[3]));

    // Byte parity trees, high on a parity error
    // Eight XNOR2 over nine bits give the XOR of all nine, as the inversions
    // of an even number of gates cancel.
    wire [7:0] parity0;
    wire [7:0] parity1;
    wire [1:0] parity_error;

    acrl_xnor2_1 parity0_pair0 (.A(rx_q[0]), .B(rx_q[1]), .Y(parity0[0]));
    acrl_xnor2_1 parity0_pair1 (.A(rx_q[2]), .B(rx_q[3]), .Y(parity0[1]));
    acrl_xnor2_1 parity0_pair2 (.A(rx_q[4]), .B(rx_q[5]), .Y(parity0[2]));
    acrl_xnor2_1 parity0_pair3 (.A(rx_q[6]), .B(rx_q[7]), .Y(parity0[3]));
    acrl_xnor2_1 parity0_quad0 (.A(parity0[0]), .B(parity0[1]), .Y(parity0[4]));
    acrl_xnor2_1 parity0_quad1 (.A(parity0[2]), .B(parity0[3]), .Y(parity0[5]));
    acrl_xnor2_1 parity0_byte  (.A(parity0[4]), .B(parity0[5]), .Y(parity0[6]));
    acrl_xnor2_1 parity0_check (.A(parity0[6]), .B(rx_parity_q[0]), .Y(parity_error[0]));

    acrl_xnor2_1 parity1_pair0 (.A(rx_q[8]),  .B(rx_q[9]),  .Y(parity1[0]));
    acrl_xnor2_1 parity1_pair1 (.A(rx_q[10]), .B(rx_q[11]), .Y(parity1[1]));
    acrl_xnor2_1 parity1_pair2 (.A(rx_q[12]), .B(rx_q[13]), .Y(parity1[2]));
    acrl_xnor2_1 parity1_pair3 (.A(rx_q[14]), .B(rx_q[15]), .Y(parity1[3]));
    acrl_xnor2_1 parity1_quad0 (.A(parity1[0]), .B(parity1[1]), .Y(parity1[4]));
    acrl_xnor2_1 parity1_quad1 (.A(parity1[2]), .B(parity1[3]), .Y(parity1[5]));
    acrl_xnor2_1 parity1_byte  (.A(parity1[4]), .B(parity1[5]), .Y(parity1[6]));
    acrl_xnor2_1 parity1_check (.A(parity1[6]), .B(rx_parity_q[1]), .Y(parity_error[1]));

    // Match, no mismatch and no parity error
    // The two spare inputs are tied low by the flow's tie cells.
    wire match_next;

    acrl_nor8_1 match_reduce (.A0(mismatch[0]), .A1(mismatch[1]), .A2(mismatch[2]), .A3(mismatch[3]),
                              .A4(parity_error[0]), .A5(parity_error[1]), .A6(1'b0), .A7(1'b0),
                              .Y(match_next));

    // Select length of zero, which matches every tag
    wire length_zero_next;

    acrl_nor8_1 length_reduce (.A0(length_q[0]), .A1(length_q[1]), .A2(length_q[2]), .A3(length_q[3]),
                               .A4(length_q[4]), .A5(length_q[5]), .A6(length_q[6]), .A7(length_q[7]),
                               .Y(length_zero_next));

    // Output registers
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            match <= 1'b0;
            length_zero <= 1'b0;
        end else begin
            match <= match_next;
            length_zero <= length_zero_next;
        end
    end

endmodule
