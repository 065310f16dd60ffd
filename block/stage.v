// at12t bundled-data stage
//
// A stage of the kind a user builds on the at12t row: the data path is the
// carry chain of a 22-bit incrementer, q[k] = 1 when every bit below a
// group boundary is 1, as a ripple of nand4_1 and inv_1 pairs with buf_2
// drivers at the outputs. The request runs from req_in through the matched
// delay at12t_dlyr_m to req_out, with no other cell beside it. Taps and
// fill are placed by the flow (block/flow.tcl).
//
// Ripple order: the carry enters each nand4_1 at D, its slowest input on a
// falling output, and the group's three new bits at A, B and C.
//
//   q[0] = &d[3:0]    through 1 pair and a buffer
//   q[1] = &d[12:0]   through 4 pairs and a buffer
//   q[2] = &d[21:0]   through 7 pairs and a buffer

module at12t_stage (d, req_in, q, req_out);
    input  [21:0] d;
    input         req_in;
    output [2:0]  q;
    output        req_out;

    // s[k]: nand of group k and the carry into it; t[k]: the carry out of it
    wire [6:0] s;
    wire [6:0] t;

    // request: the matched delay alone between the two ports
    at12t_dlyr_m  u_delay  (.A(req_in), .Y(req_out));

    // group 0: bits 3 to 0
    at12t_nand4_1 u_nand_0 (.A(d[3]),  .B(d[2]),  .C(d[1]),  .D(d[0]), .Y(s[0]));
    at12t_inv_1   u_inv_0  (.A(s[0]),  .Y(t[0]));

    // groups 1 to 6: three bits each and the carry
    at12t_nand4_1 u_nand_1 (.A(d[6]),  .B(d[5]),  .C(d[4]),  .D(t[0]), .Y(s[1]));
    at12t_inv_1   u_inv_1  (.A(s[1]),  .Y(t[1]));
    at12t_nand4_1 u_nand_2 (.A(d[9]),  .B(d[8]),  .C(d[7]),  .D(t[1]), .Y(s[2]));
    at12t_inv_1   u_inv_2  (.A(s[2]),  .Y(t[2]));
    at12t_nand4_1 u_nand_3 (.A(d[12]), .B(d[11]), .C(d[10]), .D(t[2]), .Y(s[3]));
    at12t_inv_1   u_inv_3  (.A(s[3]),  .Y(t[3]));
    at12t_nand4_1 u_nand_4 (.A(d[15]), .B(d[14]), .C(d[13]), .D(t[3]), .Y(s[4]));
    at12t_inv_1   u_inv_4  (.A(s[4]),  .Y(t[4]));
    at12t_nand4_1 u_nand_5 (.A(d[18]), .B(d[17]), .C(d[16]), .D(t[4]), .Y(s[5]));
    at12t_inv_1   u_inv_5  (.A(s[5]),  .Y(t[5]));
    at12t_nand4_1 u_nand_6 (.A(d[21]), .B(d[20]), .C(d[19]), .D(t[5]), .Y(s[6]));
    at12t_inv_1   u_inv_6  (.A(s[6]),  .Y(t[6]));

    // output drivers for the 10 fF that each output sees
    at12t_buf_2   u_buf_0  (.A(t[0]),  .X(q[0]));
    at12t_buf_2   u_buf_1  (.A(t[3]),  .X(q[1]));
    at12t_buf_2   u_buf_2  (.A(t[6]),  .X(q[2]));
endmodule
